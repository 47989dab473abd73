sram16x16 power-up: supply ramp with pd high, wake-up, one write and one read

* VDD and the driver supply ramp together from 0 V, with no initial state
.param t_ramp=40n
.param t_release=55.5n
.param t_stop={t_release+44.5n}
.csparam t_stop={t_stop}
Vsupply vdd_src 0 PWL(0 0 1n 0 {1n+t_ramp} {vdd})
Rsupply vdd_src vdd 1
Vdriver vdrv 0 PWL(0 0 1n 0 {1n+t_ramp} {vdd})

* pd follows the ramp and is released after the second rising edge that
* follows the end of the ramp
Vclk clk_src 0 PULSE(0 {vdd} 4.950n 0.1n 0.1n 4.900n 10.0n)
Vpd pd_src 0 PWL(0 0 1n 0 {1n+t_ramp} {vdd} {t_release} {vdd} {t_release+0.1n} 0)

* a write of 0xA5C3 to word 5 at the third edge after the release, and its
* read at the fourth
Vce ce_src 0 PWL(0 0 {t_release+10n} 0 {t_release+10.1n} {vdd} {t_release+30n} {vdd} {t_release+30.1n} 0)
Vwe we_src 0 PWL(0 0 {t_release+10n} 0 {t_release+10.1n} {vdd} {t_release+20n} {vdd} {t_release+20.1n} 0)
Vaddr0 addr0_src 0 PWL(0 0 {t_release+10n} 0 {t_release+10.1n} {vdd})
Vaddr1 addr1_src 0 0
Vaddr2 addr2_src 0 PWL(0 0 {t_release+10n} 0 {t_release+10.1n} {vdd})
Vaddr3 addr3_src 0 0
Vdin0 din0_src 0 PWL(0 0 {t_release+10n} 0 {t_release+10.1n} {vdd} {t_release+20n} {vdd} {t_release+20.1n} 0)
Vdin1 din1_src 0 PWL(0 0 {t_release+10n} 0 {t_release+10.1n} {vdd} {t_release+20n} {vdd} {t_release+20.1n} 0)
Vdin2 din2_src 0 0
Vdin3 din3_src 0 0
Vdin4 din4_src 0 0
Vdin5 din5_src 0 0
Vdin6 din6_src 0 PWL(0 0 {t_release+10n} 0 {t_release+10.1n} {vdd} {t_release+20n} {vdd} {t_release+20.1n} 0)
Vdin7 din7_src 0 PWL(0 0 {t_release+10n} 0 {t_release+10.1n} {vdd} {t_release+20n} {vdd} {t_release+20.1n} 0)
Vdin8 din8_src 0 PWL(0 0 {t_release+10n} 0 {t_release+10.1n} {vdd} {t_release+20n} {vdd} {t_release+20.1n} 0)
Vdin9 din9_src 0 0
Vdin10 din10_src 0 PWL(0 0 {t_release+10n} 0 {t_release+10.1n} {vdd} {t_release+20n} {vdd} {t_release+20.1n} 0)
Vdin11 din11_src 0 0
Vdin12 din12_src 0 0
Vdin13 din13_src 0 PWL(0 0 {t_release+10n} 0 {t_release+10.1n} {vdd} {t_release+20n} {vdd} {t_release+20.1n} 0)
Vdin14 din14_src 0 0
Vdin15 din15_src 0 PWL(0 0 {t_release+10n} 0 {t_release+10.1n} {vdd} {t_release+20n} {vdd} {t_release+20.1n} 0)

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
Xload_ready load_ready ready vdrv 0 sg13g2_buf_1
Xload_dout0 load_dout0 dout0 vdrv 0 sg13g2_buf_1
Xload_dout1 load_dout1 dout1 vdrv 0 sg13g2_buf_1
Xload_dout2 load_dout2 dout2 vdrv 0 sg13g2_buf_1
Xload_dout3 load_dout3 dout3 vdrv 0 sg13g2_buf_1
Xload_dout4 load_dout4 dout4 vdrv 0 sg13g2_buf_1
Xload_dout5 load_dout5 dout5 vdrv 0 sg13g2_buf_1
Xload_dout6 load_dout6 dout6 vdrv 0 sg13g2_buf_1
Xload_dout7 load_dout7 dout7 vdrv 0 sg13g2_buf_1
Xload_dout8 load_dout8 dout8 vdrv 0 sg13g2_buf_1
Xload_dout9 load_dout9 dout9 vdrv 0 sg13g2_buf_1
Xload_dout10 load_dout10 dout10 vdrv 0 sg13g2_buf_1
Xload_dout11 load_dout11 dout11 vdrv 0 sg13g2_buf_1
Xload_dout12 load_dout12 dout12 vdrv 0 sg13g2_buf_1
Xload_dout13 load_dout13 dout13 vdrv 0 sg13g2_buf_1
Xload_dout14 load_dout14 dout14 vdrv 0 sg13g2_buf_1
Xload_dout15 load_dout15 dout15 vdrv 0 sg13g2_buf_1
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

.control
set num_threads=1
save v(clk) v(pd) v(ready) v(vdd) v(xdut.vddp) v(xdut.header_on) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
tran 100p $&t_stop
set wr_singlescale
set wr_vecnames
rusage time
wrdata power_up.dat v(clk) v(pd) v(ready) v(vdd) v(xdut.vddp) v(xdut.header_on) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc
.end
