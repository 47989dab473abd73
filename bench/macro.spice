* macro under test with its supplies, input drivers and output loads

* the macro's own supply, fed through 1 ohm, and separate supplies for the
* input drivers and the output loads
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Vdriver vdrv 0 {vdd}
Vload vload 0 {vdd}

* the macro starts in OFF
.include bench/sequencer_off.spice

* The direct Newton iteration of the operating point never converges here
* (only leakage sets the stacks under a low enable), so the operating point
* goes straight to dynamic gmin stepping, which divides gmin by 100 a step
* in place of 10: 306 in place of 486 Newton iterations at ss and -40 C, to
* the same node voltages within 1 uV.
.option noopiter gminfactor=100 rshunt=1e12

* At ss and -40 C, cells left at mid-rail by the operating point resolve
* together near 4.7 ns and the run fails to converge, so each starts stored.
* The stimulus file of each bench includes its array state.

* inputs through kit buffers, for real edges and source impedance
Xdrv_clk clk clk_src vdrv 0 sg13g2_buf_4
Xdrv_pd pd pd_src vdrv 0 sg13g2_buf_2
Xdrv_ce ce ce_src vdrv 0 sg13g2_buf_2
Xdrv_we we we_src vdrv 0 sg13g2_buf_2
Xdrv_addr0 addr0 addr0_src vdrv 0 sg13g2_buf_2
Xdrv_addr1 addr1 addr1_src vdrv 0 sg13g2_buf_2
Xdrv_addr2 addr2 addr2_src vdrv 0 sg13g2_buf_2
Xdrv_addr3 addr3 addr3_src vdrv 0 sg13g2_buf_2
Xdrv_din0 din0 din0_src vdrv 0 sg13g2_buf_2
Xdrv_din1 din1 din1_src vdrv 0 sg13g2_buf_2
Xdrv_din2 din2 din2_src vdrv 0 sg13g2_buf_2
Xdrv_din3 din3 din3_src vdrv 0 sg13g2_buf_2
Xdrv_din4 din4 din4_src vdrv 0 sg13g2_buf_2
Xdrv_din5 din5 din5_src vdrv 0 sg13g2_buf_2
Xdrv_din6 din6 din6_src vdrv 0 sg13g2_buf_2
Xdrv_din7 din7 din7_src vdrv 0 sg13g2_buf_2
Xdrv_din8 din8 din8_src vdrv 0 sg13g2_buf_2
Xdrv_din9 din9 din9_src vdrv 0 sg13g2_buf_2
Xdrv_din10 din10 din10_src vdrv 0 sg13g2_buf_2
Xdrv_din11 din11 din11_src vdrv 0 sg13g2_buf_2
Xdrv_din12 din12 din12_src vdrv 0 sg13g2_buf_2
Xdrv_din13 din13 din13_src vdrv 0 sg13g2_buf_2
Xdrv_din14 din14 din14_src vdrv 0 sg13g2_buf_2
Xdrv_din15 din15 din15_src vdrv 0 sg13g2_buf_2

Xdut clk pd ce we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ ready vdd 0 sram16x16

* each output drives a buffer input and 15 fF of wire
Xload_ready load_ready ready vload 0 sg13g2_buf_1
Xload_dout0 load_dout0 dout0 vload 0 sg13g2_buf_1
Xload_dout1 load_dout1 dout1 vload 0 sg13g2_buf_1
Xload_dout2 load_dout2 dout2 vload 0 sg13g2_buf_1
Xload_dout3 load_dout3 dout3 vload 0 sg13g2_buf_1
Xload_dout4 load_dout4 dout4 vload 0 sg13g2_buf_1
Xload_dout5 load_dout5 dout5 vload 0 sg13g2_buf_1
Xload_dout6 load_dout6 dout6 vload 0 sg13g2_buf_1
Xload_dout7 load_dout7 dout7 vload 0 sg13g2_buf_1
Xload_dout8 load_dout8 dout8 vload 0 sg13g2_buf_1
Xload_dout9 load_dout9 dout9 vload 0 sg13g2_buf_1
Xload_dout10 load_dout10 dout10 vload 0 sg13g2_buf_1
Xload_dout11 load_dout11 dout11 vload 0 sg13g2_buf_1
Xload_dout12 load_dout12 dout12 vload 0 sg13g2_buf_1
Xload_dout13 load_dout13 dout13 vload 0 sg13g2_buf_1
Xload_dout14 load_dout14 dout14 vload 0 sg13g2_buf_1
Xload_dout15 load_dout15 dout15 vload 0 sg13g2_buf_1
Xwire_ready ready 0 cparasitic c=15f
Xwire_dout0 dout0 0 cparasitic c=15f
Xwire_dout1 dout1 0 cparasitic c=15f
Xwire_dout2 dout2 0 cparasitic c=15f
Xwire_dout3 dout3 0 cparasitic c=15f
Xwire_dout4 dout4 0 cparasitic c=15f
Xwire_dout5 dout5 0 cparasitic c=15f
Xwire_dout6 dout6 0 cparasitic c=15f
Xwire_dout7 dout7 0 cparasitic c=15f
Xwire_dout8 dout8 0 cparasitic c=15f
Xwire_dout9 dout9 0 cparasitic c=15f
Xwire_dout10 dout10 0 cparasitic c=15f
Xwire_dout11 dout11 0 cparasitic c=15f
Xwire_dout12 dout12 0 cparasitic c=15f
Xwire_dout13 dout13 0 cparasitic c=15f
Xwire_dout14 dout14 0 cparasitic c=15f
Xwire_dout15 dout15 0 cparasitic c=15f

.include spice/sram16x16.spice
.include spice/decoder.spice
.include spice/replica_wordline.spice
.include spice/array.spice
.include spice/column.spice
.include spice/sense_row.spice
.include spice/replica_core.spice
.include build/spice/sequencer.spice
