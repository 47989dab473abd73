sram16x16 sense amplifier: resolve time, kickback and supply charge on floating bitlines

Vvdd vdd 0 {vdd}
Vvddp vddp 0 {vdd}
Vdriver vdrv 0 {vdd}
Vlow low 0 {vdd-0.1}

* the row and the sae driver on their own sources, as ammeters
Vrow row_supply 0 {vdd}
Vsaed saed_supply 0 {vdd}

* latches cleared, bitlines released at 0.8 ns, sae high from 1 ns to 3 ns
Vrst rst_src 0 PWL(0 0 0.3n 0 0.4n {vdd})
Xdrv_rst rst_n rst_src vdrv 0 sg13g2_buf_4
Vset set_src 0 PWL(0 0 0.7n 0 0.8n {vdd})
Xdrv_set set set_src vdrv 0 sg13g2_buf_4
Xdrv_set_n set_n set_src vdrv 0 sg13g2_inv_4
Vrbl rbl_src 0 PWL(0 {vdd} 1.0n {vdd} 1.2n 0 3.0n 0 3.2n {vdd})
Xsaed rbl_src sae saed_supply 0 sae_driver

* Bit 15, whose done the control waits for, reads 100 mV on one column of the
* array with its wordlines low, precharge and write driver off. Transmission
* gates set the bitlines and open before sae, so the kickback moves them as in
* a read.
Xset_p_bl bl15 set vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
Xset_n_bl bl15 set_n vdd 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xset_p_blb blb15 set low vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
Xset_n_blb blb15 set_n low 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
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
.tran 10p 5.5n

* resolve time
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

.control
set num_threads=1
.endc
.end
