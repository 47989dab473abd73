.subckt sram16x16 clk pd
+ ready VDD VSS
Xseq clk pd ready VDD VSS sequencer
Xheader VDD VDDP VSS header
* output isolation on VDD
Xiso0 dout0 q0 ready VDD VSS sg13g2_and2_1
Xreplica rwl1
+ sae VDD VDDP VSS replica_core
Xarray wl0 VDD VDDP VSS array
Xclk_buf clkb clk VDDP VSS sg13g2_buf_4
.ends
