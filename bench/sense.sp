sram16x16 sense: replica timing and bitline differential at sense-enable

* block supplies, the periphery straight from VDDP
Vvdd vdd 0 {vdd}
Vvddp vddp 0 {vdd}
Vdriver vdrv 0 {vdd}

* precharge released at 0.6 ns, wordlines started at 0.8 ns
Vpre pre_src 0 PWL(0 0 0.6n 0 0.7n {vdd})
Xdrv_pre pre_n pre_src vdrv 0 sg13g2_buf_4
* the output latches are cleared before the read
Vrst rst_src 0 PWL(0 0 0.1n 0 0.2n {vdd})
Xdrv_rst rst_n rst_src vdrv 0 sg13g2_buf_4
Ven en_src 0 PWL(0 0 0.8n 0 0.9n {vdd})

* wl_en, rwl_en and the reference's rwl_en, each from its own buffer, as
* wl_en and rwl_en come from their own gates in the macro
Xdrv_wl_en wl_en en_src vdrv 0 sg13g2_buf_4
Xdrv_rwl_en rwl_en en_src vdrv 0 sg13g2_buf_4
Xdrv_ref_en ref_en en_src vdrv 0 sg13g2_buf_4

* word 0 through the decoder, the cascade's rwl1 and the reference's rwl1
* through the replica wordline path, as in the macro
Xdecoder 0 vddp 0 vddp 0 vddp 0 vddp wl_en 0 sae sae_n
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp 0 decoder
Xwire_wl_en wl_en 0 cparasitic c=4f
Xrwl rwl1 rwl_en 0 sae_n vddp 0 replica_wordline
Xrwl_ref rwl1_ref ref_en 0 ref_sae_n vddp 0 replica_wordline

* the reference's sae ends a decoder of its own, so that both sae nets carry
* the same wordline stop inverter and load; its wordlines never rise
Xref_decoder 0 vddp 0 vddp 0 vddp 0 vddp 0 0 sae_ref ref_sae_n
+ ref_wl0 ref_wl1 ref_wl2 ref_wl3 ref_wl4 ref_wl5 ref_wl6 ref_wl7 ref_wl8 ref_wl9 ref_wl10 ref_wl11 ref_wl12 ref_wl13 ref_wl14 ref_wl15 vddp 0 decoder

Xreplica rwl1 pre_n sae vdd vddp 0 replica_core
Xreference rwl1_ref pre_n sae_ref vdd vddp 0 replica_conventional

* two columns of the array, reading word 0, with the full row of sense amplifiers on sae
Xcolumn0 bl0 blb0 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 0 vdd vddp 0 column
Xcolumn1 bl1 blb1 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 0 vdd vddp 0 column
Xsense bl0 blb0 bl1 blb1 vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp
+ sae rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done vddp 0 sense_row

* gates of the 14 columns left out (6.8 fF) and the wordline wire of spice/array.spice (14 fF)
Xwire_wl0 wl0 0 cparasitic c=21f

* the reference drives an equal row of sense amplifiers
Xref_load vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp
+ sae_ref rst_n ref_q0 ref_q1 ref_q2 ref_q3 ref_q4 ref_q5 ref_q6 ref_q7 ref_q8 ref_q9 ref_q10 ref_q11 ref_q12 ref_q13 ref_q14 ref_q15 ref_done vddp 0 sense_row

* Word 0 holds 0 in column 0 and 1 in column 1. The run starts from the
* operating point with these states held, so the bitlines start at VDD as
* after a precharge that has settled. The operating point failed in some
* mismatch samples without the guesses below and the 1 Tohm shunts, which
* leak 1 pA a node. bench/sense_op.spice guesses every other node from the
* nominal operating point at ss; without it the operating point took about
* 800 Newton iterations of gmin stepping in a mismatch sample, more than the
* transient.
.nodeset v(pre_n)=0 v(rst_n)=0 v(wl_en)=0 v(rwl_en)=0 v(ref_en)=0 v(sae)=0 v(sae_ref)=0 v(rwl1)=0 v(rwl1_ref)=0 v(wl0)=0
.nodeset v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd}
.option rshunt=1e12
.ic v(xcolumn0.q0)=0 v(xcolumn0.qb0)=1.0
.ic v(xcolumn0.q1)=1.0 v(xcolumn0.qb1)=0
.ic v(xcolumn0.q2)=0 v(xcolumn0.qb2)=1.0
.ic v(xcolumn0.q3)=1.0 v(xcolumn0.qb3)=0
.ic v(xcolumn0.q4)=0 v(xcolumn0.qb4)=1.0
.ic v(xcolumn0.q5)=1.0 v(xcolumn0.qb5)=0
.ic v(xcolumn0.q6)=0 v(xcolumn0.qb6)=1.0
.ic v(xcolumn0.q7)=1.0 v(xcolumn0.qb7)=0
.ic v(xcolumn0.q8)=0 v(xcolumn0.qb8)=1.0
.ic v(xcolumn0.q9)=1.0 v(xcolumn0.qb9)=0
.ic v(xcolumn0.q10)=0 v(xcolumn0.qb10)=1.0
.ic v(xcolumn0.q11)=1.0 v(xcolumn0.qb11)=0
.ic v(xcolumn0.q12)=0 v(xcolumn0.qb12)=1.0
.ic v(xcolumn0.q13)=1.0 v(xcolumn0.qb13)=0
.ic v(xcolumn0.q14)=0 v(xcolumn0.qb14)=1.0
.ic v(xcolumn0.q15)=1.0 v(xcolumn0.qb15)=0
.ic v(xcolumn1.q0)=1.0 v(xcolumn1.qb0)=0
.ic v(xcolumn1.q1)=0 v(xcolumn1.qb1)=1.0
.ic v(xcolumn1.q2)=1.0 v(xcolumn1.qb2)=0
.ic v(xcolumn1.q3)=0 v(xcolumn1.qb3)=1.0
.ic v(xcolumn1.q4)=1.0 v(xcolumn1.qb4)=0
.ic v(xcolumn1.q5)=0 v(xcolumn1.qb5)=1.0
.ic v(xcolumn1.q6)=1.0 v(xcolumn1.qb6)=0
.ic v(xcolumn1.q7)=0 v(xcolumn1.qb7)=1.0
.ic v(xcolumn1.q8)=1.0 v(xcolumn1.qb8)=0
.ic v(xcolumn1.q9)=0 v(xcolumn1.qb9)=1.0
.ic v(xcolumn1.q10)=1.0 v(xcolumn1.qb10)=0
.ic v(xcolumn1.q11)=0 v(xcolumn1.qb11)=1.0
.ic v(xcolumn1.q12)=1.0 v(xcolumn1.qb12)=0
.ic v(xcolumn1.q13)=0 v(xcolumn1.qb13)=1.0
.ic v(xcolumn1.q14)=1.0 v(xcolumn1.qb14)=0
.ic v(xcolumn1.q15)=0 v(xcolumn1.qb15)=1.0
.include bench/sense_op.spice

.include spice/column.spice
.include spice/decoder.spice
.include spice/replica_wordline.spice
.include spice/sense_row.spice
.include spice/replica_core.spice
.include spice/replica_conventional.spice


.meas tran t_rwl1 when v(rwl1)='vdd/2' rise=1 td=0.8n
.meas tran t_sae when v(sae)='vdd/2' rise=1 td=0.8n
.meas tran t_rwl1_ref when v(rwl1_ref)='vdd/2' rise=1 td=0.8n
.meas tran t_sae_ref when v(sae_ref)='vdd/2' rise=1 td=0.8n
.meas tran high0 find v(blb0) when v(sae)='vdd/2' rise=1 td=0.8n
.meas tran low0 find v(bl0) when v(sae)='vdd/2' rise=1 td=0.8n
.meas tran dv0 param='high0-low0'
.meas tran high1 find v(bl1) when v(sae)='vdd/2' rise=1 td=0.8n
.meas tran low1 find v(blb1) when v(sae)='vdd/2' rise=1 td=0.8n
.meas tran dv1 param='high1-low1'
.meas tran dv_mv param='1000*min(dv0,dv1)'
* the same differential as a share of the supply, held from above
.meas tran dv_of_supply param='min(dv0,dv1)/vdd'
.meas tran sae_cascade_ns param='1e9*(t_sae-t_rwl1)'
.meas tran sae_conventional_ns param='1e9*(t_sae_ref-t_rwl1_ref)'
.meas tran sae_delay_ratio param='sae_cascade_ns/sae_conventional_ns'

.tran 20p 2.8n

.control
set num_threads=1
.endc
.end
