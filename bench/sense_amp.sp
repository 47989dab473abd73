sram16x16 sense amplifier: resolve time, kickback and supply charge on floating bitlines

Vvdd vdd 0 {vdd}
Vvddp vddp 0 {vdd}
Vdriver vdrv 0 {vdd}
Vlow low 0 {vdd-0.1}

* the row and the sae driver on their own sources, as ammeters
Vrow row_supply 0 {vdd}
Vsaed saed_supply 0 {vdd}

* Latches cleared, then four reads with sae high from 1, 7, 13 and 19 ns
* for 2 ns each. Bitlines are set before each read and released 0.2 ns
* before sae.
Vrst rst_src 0 PWL(0 0 0.3n 0 0.4n {vdd})
Xdrv_rst rst_n rst_src vdrv 0 sg13g2_buf_4
Vset set_src 0 PWL(0 0 0.7n 0 0.8n {vdd} 5.0n {vdd} 5.1n 0 6.7n 0 6.8n {vdd} 11.0n {vdd} 11.1n 0 12.7n 0
+ 12.8n {vdd} 17.0n {vdd} 17.1n 0 18.7n 0 18.8n {vdd})
Xdrv_set set set_src vdrv 0 sg13g2_buf_4
Xdrv_set_n set_n set_src vdrv 0 sg13g2_inv_4
Vrbl rbl_src 0 PWL(0 {vdd} 1.0n {vdd} 1.2n 0 3.0n 0 3.2n {vdd} 7.0n {vdd} 7.2n 0 9.0n 0 9.2n {vdd}
+ 13.0n {vdd} 13.2n 0 15.0n 0 15.2n {vdd} 19.0n {vdd} 19.2n 0 21.0n 0 21.2n {vdd})
Xsaed rbl_src sae saed_supply 0 sae_driver

* Bit 15, whose done the control waits for, reads on one column of the
* array with its wordlines low, precharge and write driver off. Transmission
* gates set the bitlines and open before sae, so the kickback moves them as in
* a read. The first read is a 1 at 100 mV. The others are at the 60 mV floor:
* a 1 that q already holds, a 0, and a 0 that q already holds.
Vbl15 bl_src15 0 PWL(0 {vdd} 10.0n {vdd} 10.1n {vdd-0.06})
Vblb15 blb_src15 0 PWL(0 {vdd-0.1} 4.0n {vdd-0.1} 4.1n {vdd-0.06} 10.0n {vdd-0.06} 10.1n {vdd})
Xset_p_bl bl15 set bl_src15 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
Xset_n_bl bl15 set_n bl_src15 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xset_p_blb blb15 set blb_src15 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
Xset_n_blb blb15 set_n blb_src15 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xcolumn bl15 blb15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddp 0 0 vdd vddp 0 column

* the other 15 read the same differential from the sources
Xsense vdd low vdd low vdd low vdd low vdd low vdd low vdd low vdd low
+ vdd low vdd low vdd low vdd low vdd low vdd low vdd low bl15 blb15
+ sae rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done row_supply 0 sense_row

.ic v(xcolumn.q0)=0 v(xcolumn.qb0)={vdd}
.ic v(xcolumn.q1)={vdd} v(xcolumn.qb1)=0
.ic v(xcolumn.q2)=0 v(xcolumn.qb2)={vdd}
.ic v(xcolumn.q3)={vdd} v(xcolumn.qb3)=0
.ic v(xcolumn.q4)=0 v(xcolumn.qb4)={vdd}
.ic v(xcolumn.q5)={vdd} v(xcolumn.qb5)=0
.ic v(xcolumn.q6)=0 v(xcolumn.qb6)={vdd}
.ic v(xcolumn.q7)={vdd} v(xcolumn.qb7)=0
.ic v(xcolumn.q8)=0 v(xcolumn.qb8)={vdd}
.ic v(xcolumn.q9)={vdd} v(xcolumn.qb9)=0
.ic v(xcolumn.q10)=0 v(xcolumn.qb10)={vdd}
.ic v(xcolumn.q11)={vdd} v(xcolumn.qb11)=0
.ic v(xcolumn.q12)=0 v(xcolumn.qb12)={vdd}
.ic v(xcolumn.q13)={vdd} v(xcolumn.qb13)=0
.ic v(xcolumn.q14)=0 v(xcolumn.qb14)={vdd}
.ic v(xcolumn.q15)={vdd} v(xcolumn.qb15)=0

.include spice/column.spice
.include spice/sense_row.spice

.save v(sae) v(done) v(q15) v(bl15) v(blb15) i(Vrow) i(Vsaed)
.tran 10p 23n

* resolve time at 100 mV
.meas tran t_sae when v(sae)='vdd/2' rise=1
.meas tran t_done when v(done)='vdd/2' rise=1 td=0.9n
.meas tran t_q when v(q15)='vdd/2' rise=1 td=0.9n
.meas tran resolve_ns param='1e9*(t_done-t_sae)'
.meas tran resolve_q_ns param='1e9*(t_q-t_sae)'

* kickback on the high bitline while sae is high
.meas tran bl_before find v(bl15) at=0.95n
.meas tran bl_lowest min v(bl15) from=0.95n to=3.0n
.meas tran bl_highest max v(bl15) from=0.95n to=3.0n
.meas tran kickback_mv param='1e3*max(bl_before-bl_lowest, bl_highest-bl_before)'
.meas tran dv_after_mv find par('1e3*(v(bl15)-v(blb15))') at=3.0n

* Supply charge of one read, sae up and down and the reset after it, as the
* current of the row at 100 MHz. The 16 amplifiers draw alike, since their
* inputs take no supply charge.
.meas tran row_charge integ i(Vrow) from=0.95n to=5.5n
.meas tran saed_charge integ i(Vsaed) from=0.95n to=5.5n
.meas tran sense_current_ua param='-1e6*row_charge*100e6'
.meas tran sae_current_ua param='-1e6*saed_charge*100e6'

* At 60 mV q must stay where it is when the read gives the value it holds,
* and must take the other value when the read gives that
.meas tran hold_one_low min v(q15) from=6.9n to=12.9n
.meas tran hold_zero_high max v(q15) from=18.9n to=22.9n
.meas tran q_wrong_mv param='1e3*max(vdd-hold_one_low, hold_zero_high)'
.meas tran q_wrong_of_supply param='q_wrong_mv/(1e3*vdd)'
.meas tran t_sae_floor when v(sae)='vdd/2' rise=2
.meas tran t_done_floor when v(done)='vdd/2' rise=2
.meas tran resolve_floor_ns param='1e9*(t_done_floor-t_sae_floor)'

.control
set num_threads=1
.endc
.end
