sram16x16 replica core: rwl1 to sae through the cascade replica path

Vvdd vdd 0 {vdd}
Vvddp vddp 0 {vdd}
Vdriver vdrv 0 {vdd}

* precharge released at 1 ns, rwl1 started at 1.2 ns through a wordline driver
Vpre pre_src 0 PWL(0 0 1.0n 0 1.1n {vdd})
Xdrv_pre rpre_n pre_src vdrv 0 sg13g2_buf_4
Vrst rst_src 0 PWL(0 0 0.5n 0 0.6n {vdd})
Xdrv_rst rst_n rst_src vdrv 0 sg13g2_buf_4
Ven en_src 0 PWL(0 0 1.2n 0 1.3n {vdd})
Xdrv_en enable en_src vdrv 0 sg13g2_buf_4
Xgate_rwl rwl_low enable vddp vddp vddp 0 sg13g2_and3_1
Xdrv_rwl rwl1 rwl_low vddp vddp 0 vddp 0 wl_driver

Xdut rwl1 rpre_n sae vdd vddp 0 replica_core

* sae drives the row of 16 sense amplifiers, bitlines held high
Xload vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp
+ sae rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done vddp 0 sense_row

* and the decoder's wordline stop inverter, whose output carries the enable
* pins of 17 wordline drivers
Xstop sae_n sae vddp 0 sg13g2_inv_4
Xstop_load sae_n 0 cparasitic c=60f

.include build/xschem/wl_driver.spice
.include build/xschem/sense_amp.spice
.include spice/sense_row.spice
.include spice/replica_core.spice

* probes on the replica bitlines inside the core; no current flows in them
* during the transient
Iprobe1 0 probe1 dc 0 ac 1
Vprobe1 probe1 xdut.rbl1 dc 0
Iprobe2 0 probe2 dc 0 ac 1
Vprobe2 probe2 xdut.rbl2 dc 0

.save v(rwl1) v(sae) v(xdut.rbl1) v(xdut.rwl2) v(xdut.rbl2) v(probe1) v(probe2)
.meas tran t_rwl1 when v(rwl1)='vdd/2' rise=1 td=1.2n
.meas tran t_sae when v(sae)='vdd/2' rise=1 td=1.2n
.meas tran sae_delay_ns param='1e9*(t_sae-t_rwl1)'

* each half from its wordline at 50 % to its bitline at 50 %
.meas tran t_rbl1 when v(xdut.rbl1)='vdd/2' fall=1 td=1.2n
.meas tran t_rwl2 when v(xdut.rwl2)='vdd/2' rise=1 td=1.2n
.meas tran t_rbl2 when v(xdut.rbl2)='vdd/2' fall=1 td=1.2n
.meas tran half1_ns param='1e9*(t_rbl1-t_rwl1)'
.meas tran half2_ns param='1e9*(t_rbl2-t_rwl2)'
.meas tran half_ratio param='half2_ns/half1_ns'

.tran 20p 3.5n uic

.control
set num_threads=1

* capacitance of each replica bitline in the idle core (precharge on, rwl1 low),
* from the imaginary part of its admittance at 1 GHz with the other probe off,
* and over its 8 rows.
* The batch run measures only the transient, so this runs here.
alter iprobe2 acmag = 0
ac lin 1 1e9 1e9
let rbl1_ff = 1e15 * imag(1 / v(probe1)) / (2 * pi * 1e9)
let rbl1_row_ff = rbl1_ff / 8
echo rbl1_ff = $&rbl1_ff
echo rbl1_row_ff = $&rbl1_row_ff

alter iprobe1 acmag = 0
alter iprobe2 acmag = 1
ac lin 1 1e9 1e9
let rbl2_ff = 1e15 * imag(1 / v(probe2)) / (2 * pi * 1e9)
let rbl2_row_ff = rbl2_ff / 8
echo rbl2_ff = $&rbl2_ff
echo rbl2_row_ff = $&rbl2_row_ff
.endc
.end
