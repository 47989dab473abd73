sram16x16 power split: power-down current from VDD by part

* the supply through 1 ohm as in the macro bench, then one ammeter a part,
* and one between the header and the periphery
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Varray vdd vdd_array 0
Vheader vdd vdd_header 0
Vsequencer vdd vdd_sequencer 0
Visolation vdd vdd_isolation 0
Vdecap vdd vdd_decap 0
Vperiphery vddp_header vddp 0
Vdriver vdrv 0 {vdd}
Vload vload 0 {vdd}

* starts in OFF with the array stored, as the macro bench does
.include bench/sequencer_off.spice
.include bench/array_state.spice

* pd held high with the clock running, every other input low
Vclk clk_src 0 PULSE(0 {vdd} 4.950n 0.1n 0.1n 4.900n 10.0n)
Vpd pd_src 0 {vdd}
Vlow low_src 0 0
Xdrv_clk clk clk_src vdrv 0 sg13g2_buf_4
Xdrv_pd pd pd_src vdrv 0 sg13g2_buf_2
Xdrv_low low low_src vdrv 0 sg13g2_buf_4

Xdut clk pd low low low low low low
+ low low low low low low low low low low low low low low low low
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ ready vdd_array vdd_header vdd_sequencer vdd_isolation vdd_decap vddp_header vddp 0 sram16x16_split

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
.include build/spice/sram16x16_split.spice

.save i(Vsupply) i(Vdriver) i(Varray) i(Vheader) i(Vsequencer) i(Visolation) i(Vdecap) i(Vperiphery) v(vddp)
.tran 100p 80n

* four whole cycles, after the start has settled
.meas tran total_amps avg i(Vsupply) from=40n to=80n
.meas tran array_amps avg i(Varray) from=40n to=80n
.meas tran header_amps avg i(Vheader) from=40n to=80n
.meas tran sequencer_amps avg i(Vsequencer) from=40n to=80n
.meas tran isolation_amps avg i(Visolation) from=40n to=80n
.meas tran decap_amps avg i(Vdecap) from=40n to=80n
.meas tran periphery_amps avg i(Vperiphery) from=40n to=80n
.meas tran vddp_volts avg v(vddp) from=40n to=80n
.meas tran input_amps avg i(Vdriver) from=40n to=80n
.meas tran idd_pd_ua param='-1e6*total_amps'
.meas tran array_ua param='1e6*array_amps'
.meas tran header_ua param='1e6*header_amps'
.meas tran sequencer_ua param='1e6*sequencer_amps'
.meas tran isolation_ua param='1e6*isolation_amps'
.meas tran decap_ua param='1e6*decap_amps'
.meas tran periphery_ua param='1e6*periphery_amps'
.meas tran vddp_mv param='1e3*vddp_volts'
.meas tran idd_in_pd_ua param='-1e6*input_amps'
.meas tran parts_ua param='array_ua+header_ua+sequencer_ua+isolation_ua+decap_ua'

.control
set num_threads=1
.endc
.end
