.subckt sram16x16 clk pd ce we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ ready VDD VSS

* always-on domain
Xseq clk pd header_on discharge wl_clamp prst iso_n ready clock_enable VDD VSS sequencer

* The periphery clock is gated on VDD, so that no clock edge reaches the
* collapsed VDDP in OFF, where the running clock pumped the inputs' charge
* through the clock buffer into the VDDP pull-down. clock_enable changes
* only while clk is low.
Xclk_gate clk_periphery clk clock_enable VDD VSS sg13g2_and2_1
Xheader VDD VDDP header_on discharge VSS header

* decoupling on both supplies, kit MIM capacitors over the array
Xdecap_vdd VDD VSS cap_cmim w=25u l=25u
Xdecap_vddp VDDP VSS cap_cmim w=40u l=40u

* access registers and pulse generation
Xaccess clk_periphery pd ce we prst sae done rwl1 clkb wl_en rwl_en pre_n rpre_n wen VDDP VSS access_control

* address registers
Xreg_a0 a0 a0n clkb addr0 VDDP VDDP VSS sg13g2_dfrbp_1
Xreg_a1 a1 a1n clkb addr1 VDDP VDDP VSS sg13g2_dfrbp_1
Xreg_a2 a2 a2n clkb addr2 VDDP VDDP VSS sg13g2_dfrbp_1
Xreg_a3 a3 a3n clkb addr3 VDDP VDDP VSS sg13g2_dfrbp_1

* data registers
Xreg_d0 data0 data_n0 clkb din0 VDDP VDDP VSS sg13g2_dfrbp_1
Xreg_d1 data1 data_n1 clkb din1 VDDP VDDP VSS sg13g2_dfrbp_1
Xreg_d2 data2 data_n2 clkb din2 VDDP VDDP VSS sg13g2_dfrbp_1
Xreg_d3 data3 data_n3 clkb din3 VDDP VDDP VSS sg13g2_dfrbp_1
Xreg_d4 data4 data_n4 clkb din4 VDDP VDDP VSS sg13g2_dfrbp_1
Xreg_d5 data5 data_n5 clkb din5 VDDP VDDP VSS sg13g2_dfrbp_1
Xreg_d6 data6 data_n6 clkb din6 VDDP VDDP VSS sg13g2_dfrbp_1
Xreg_d7 data7 data_n7 clkb din7 VDDP VDDP VSS sg13g2_dfrbp_1
Xreg_d8 data8 data_n8 clkb din8 VDDP VDDP VSS sg13g2_dfrbp_1
Xreg_d9 data9 data_n9 clkb din9 VDDP VDDP VSS sg13g2_dfrbp_1
Xreg_d10 data10 data_n10 clkb din10 VDDP VDDP VSS sg13g2_dfrbp_1
Xreg_d11 data11 data_n11 clkb din11 VDDP VDDP VSS sg13g2_dfrbp_1
Xreg_d12 data12 data_n12 clkb din12 VDDP VDDP VSS sg13g2_dfrbp_1
Xreg_d13 data13 data_n13 clkb din13 VDDP VDDP VSS sg13g2_dfrbp_1
Xreg_d14 data14 data_n14 clkb din14 VDDP VDDP VSS sg13g2_dfrbp_1
Xreg_d15 data15 data_n15 clkb din15 VDDP VDDP VSS sg13g2_dfrbp_1

* decoder and wordlines
Xdecoder a0 a0n a1 a1n a2 a2n a3 a3n wl_en wl_clamp sae sae_n
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VDDP VSS decoder
Xwire_wl_en wl_en VSS cparasitic c=4f

* the replica wordline goes through the same gates and loads as a wordline
Xrwl rwl1 rwl_en wl_clamp sae_n VDDP VSS replica_wordline
Xreplica rwl1 rpre_n sae VDD VDDP VSS replica_core

Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n wen data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15
+ sae iso_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done VDD VDDP VSS array

* output isolation on VDD holds dout at 0 while the periphery is off
Xiso0 dout0 q0 iso_n VDD VSS sg13g2_and2_1
Xiso1 dout1 q1 iso_n VDD VSS sg13g2_and2_1
Xiso2 dout2 q2 iso_n VDD VSS sg13g2_and2_1
Xiso3 dout3 q3 iso_n VDD VSS sg13g2_and2_1
Xiso4 dout4 q4 iso_n VDD VSS sg13g2_and2_1
Xiso5 dout5 q5 iso_n VDD VSS sg13g2_and2_1
Xiso6 dout6 q6 iso_n VDD VSS sg13g2_and2_1
Xiso7 dout7 q7 iso_n VDD VSS sg13g2_and2_1
Xiso8 dout8 q8 iso_n VDD VSS sg13g2_and2_1
Xiso9 dout9 q9 iso_n VDD VSS sg13g2_and2_1
Xiso10 dout10 q10 iso_n VDD VSS sg13g2_and2_1
Xiso11 dout11 q11 iso_n VDD VSS sg13g2_and2_1
Xiso12 dout12 q12 iso_n VDD VSS sg13g2_and2_1
Xiso13 dout13 q13 iso_n VDD VSS sg13g2_and2_1
Xiso14 dout14 q14 iso_n VDD VSS sg13g2_and2_1
Xiso15 dout15 q15 iso_n VDD VSS sg13g2_and2_1
Xwire_iso iso_n VSS cparasitic c=8f
.ends

.subckt access_control clk pd ce we prst sae done rwl1 clkb wl_en rwl_en pre_n rpre_n wen VDDP VSS

* periphery clock
Xclk_buf clkb clk VDDP VSS sg13g2_buf_4
Xwire_clk clkb VSS cparasitic c=12f

* ce is gated by pd in the register bank itself, so an edge that samples
* pd high never starts an access. The access is decoded ahead of its
* registers, which reset_n clears at every falling edge and while prst is
* high, so a rising edge never finds the access of the previous cycle.
Xce_gate act_d pd ce VDDP VSS sg13g2_nor2b_1
Xrd_gate rd_d we act_d VDDP VSS sg13g2_nor2b_1
Xwr_gate wr_d act_d we VDDP VSS sg13g2_and2_1
Xreg_act act act_n clkb act_d reset_n VDDP VSS sg13g2_dfrbp_1
Xreg_rd rd rd_n clkb rd_d reset_n VDDP VSS sg13g2_dfrbp_1
Xreg_wr wr wr_n clkb wr_d reset_n VDDP VSS sg13g2_dfrbp_1

* pulse generation
Xcontrol clkb act rd wr sae done rwl1 prst wl_en rwl_en pre_n rpre_n wen reset_n VDDP VSS control
.ends
