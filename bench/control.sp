sram16x16 control: access registers and pulse generation through the access transitions

* VDD and VDDP from their own sources, input drivers from a third
Vvdd vdd 0 {vdd}
Vvddp vddp 0 {vdd}
Vdriver vdrv 0 {vdd}

* the sequencer starts in OFF and the first edge, with pd low, enters WAKE
.ic v(header_on)=0 v(xseq.a)=0 v(xseq.i)=0 v(xseq.n)=0 v(xseq.pd_prev)=0
.ic v(q_cell)=0 v(qb_cell)={vdd}

.include bench/control_stimulus.spice

* inputs through kit buffers, for real edges and source impedance
Xdrv_clk clk clk_src vdrv 0 sg13g2_buf_4
Xdrv_pd pd pd_src vdrv 0 sg13g2_buf_2
Xdrv_ce ce ce_src vdrv 0 sg13g2_buf_2
Xdrv_we we we_src vdrv 0 sg13g2_buf_2

Xseq clk pd header_on discharge wl_clamp prst iso_n ready clock_enable vdd 0 sequencer
Xclk_gate clk_periphery clk clock_enable vdd 0 sg13g2_and2_1
Xaccess clk_periphery pd ce we prst sae done rwl1 clkb wl_en rwl_en pre_n rpre_n wen vddp 0 access_control

* the address and data registers as their clock pins, 75 fF for the 20 of
* them in a charge run at tt
Xpins_clk clkb 0 cparasitic c=75f

* wl_en drives the decoder, which selects word 0, and sae ends its wordlines
Xdecoder 0 vddp 0 vddp 0 vddp 0 vddp wl_en wl_clamp sae sae_n
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp 0 decoder
Xwire_wl_en wl_en 0 cparasitic c=4f
* word 0's 16 cells (7.8 fF of gates) and wire of spice/array.spice (14 fF)
Xwire_wl0 wl0 0 cparasitic c=22f

* rwl_en and rpre_n drive the replica wordline gate, driver and core
Xrwl rwl1 rwl_en wl_clamp sae_n vddp 0 replica_wordline
Xreplica rwl1 rpre_n sae vdd vddp 0 replica_core

* pre_n and wen drive the precharge and write driver of 16 columns, whose
* data inputs hold the bits of 0x5555. Each bitline carries the 8.9 fF of
* wire of spice/column.spice and 2.8 fF for the drains of 16 cells.
Xpre0 bl0 blb0 pre_n vddp precharge
Xwrite0 bl0 blb0 vddp wen vddp 0 write_driver
Xwire_bl0 bl0 0 cparasitic c=12f
Xwire_blb0 blb0 0 cparasitic c=12f
Xpre1 bl1 blb1 pre_n vddp precharge
Xwrite1 bl1 blb1 0 wen vddp 0 write_driver
Xwire_bl1 bl1 0 cparasitic c=12f
Xwire_blb1 blb1 0 cparasitic c=12f
Xpre2 bl2 blb2 pre_n vddp precharge
Xwrite2 bl2 blb2 vddp wen vddp 0 write_driver
Xwire_bl2 bl2 0 cparasitic c=12f
Xwire_blb2 blb2 0 cparasitic c=12f
Xpre3 bl3 blb3 pre_n vddp precharge
Xwrite3 bl3 blb3 0 wen vddp 0 write_driver
Xwire_bl3 bl3 0 cparasitic c=12f
Xwire_blb3 blb3 0 cparasitic c=12f
Xpre4 bl4 blb4 pre_n vddp precharge
Xwrite4 bl4 blb4 vddp wen vddp 0 write_driver
Xwire_bl4 bl4 0 cparasitic c=12f
Xwire_blb4 blb4 0 cparasitic c=12f
Xpre5 bl5 blb5 pre_n vddp precharge
Xwrite5 bl5 blb5 0 wen vddp 0 write_driver
Xwire_bl5 bl5 0 cparasitic c=12f
Xwire_blb5 blb5 0 cparasitic c=12f
Xpre6 bl6 blb6 pre_n vddp precharge
Xwrite6 bl6 blb6 vddp wen vddp 0 write_driver
Xwire_bl6 bl6 0 cparasitic c=12f
Xwire_blb6 blb6 0 cparasitic c=12f
Xpre7 bl7 blb7 pre_n vddp precharge
Xwrite7 bl7 blb7 0 wen vddp 0 write_driver
Xwire_bl7 bl7 0 cparasitic c=12f
Xwire_blb7 blb7 0 cparasitic c=12f
Xpre8 bl8 blb8 pre_n vddp precharge
Xwrite8 bl8 blb8 vddp wen vddp 0 write_driver
Xwire_bl8 bl8 0 cparasitic c=12f
Xwire_blb8 blb8 0 cparasitic c=12f
Xpre9 bl9 blb9 pre_n vddp precharge
Xwrite9 bl9 blb9 0 wen vddp 0 write_driver
Xwire_bl9 bl9 0 cparasitic c=12f
Xwire_blb9 blb9 0 cparasitic c=12f
Xpre10 bl10 blb10 pre_n vddp precharge
Xwrite10 bl10 blb10 vddp wen vddp 0 write_driver
Xwire_bl10 bl10 0 cparasitic c=12f
Xwire_blb10 blb10 0 cparasitic c=12f
Xpre11 bl11 blb11 pre_n vddp precharge
Xwrite11 bl11 blb11 0 wen vddp 0 write_driver
Xwire_bl11 bl11 0 cparasitic c=12f
Xwire_blb11 blb11 0 cparasitic c=12f
Xpre12 bl12 blb12 pre_n vddp precharge
Xwrite12 bl12 blb12 vddp wen vddp 0 write_driver
Xwire_bl12 bl12 0 cparasitic c=12f
Xwire_blb12 blb12 0 cparasitic c=12f
Xpre13 bl13 blb13 pre_n vddp precharge
Xwrite13 bl13 blb13 0 wen vddp 0 write_driver
Xwire_bl13 bl13 0 cparasitic c=12f
Xwire_blb13 blb13 0 cparasitic c=12f
Xpre14 bl14 blb14 pre_n vddp precharge
Xwrite14 bl14 blb14 vddp wen vddp 0 write_driver
Xwire_bl14 bl14 0 cparasitic c=12f
Xwire_blb14 blb14 0 cparasitic c=12f
Xpre15 bl15 blb15 pre_n vddp precharge
Xwrite15 bl15 blb15 0 wen vddp 0 write_driver
Xwire_bl15 bl15 0 cparasitic c=12f
Xwire_blb15 blb15 0 cparasitic c=12f
Xwire_pre pre_n 0 cparasitic c=8f
Xwire_wen wen 0 cparasitic c=8f

* sae drives the far sense amplifier, whose done ends the bitline pulse and
* whose column holds the one real cell, and the 15 others as their sae pins,
* 97 fF in a charge run at tt
Xcell bl15 blb15 wl0 q_cell qb_cell vdd 0 bitcell
Xsense bl15 blb15 sae iso_n q15 done vddp 0 sense_amp
Xpins_sae sae 0 cparasitic c=97f
Xwire_sae sae 0 cparasitic c=10f
Xwire_iso iso_n 0 cparasitic c=8f

.include spice/sram16x16.spice
.include spice/decoder.spice
.include spice/replica_wordline.spice
.include spice/replica_core.spice
.include build/spice/sequencer.spice

* Each enable must stay low outside its own accesses. Its peak-to-peak
* swing over those windows is the spurious level, which cannot come out
* negative as a bare maximum near 0 V can.
* wen outside writes
.meas tran wen_reads pp v(wen) from={t_edge1} to={t_edge3}
.meas tran wen_write_idle pp v(wen) from={t_edge4} to={t_edge5}
.meas tran wen_write_pd pp v(wen) from={t_edge6} to={t_edge7}
.meas tran wen_spurious param='max(wen_reads, max(wen_write_idle, wen_write_pd))/vdd'

* rwl_en outside reads
.meas tran rwl_en_spurious_volts pp v(rwl_en) from={t_edge3} to={t_edge7}
.meas tran rwl_en_spurious param='rwl_en_spurious_volts/vdd'

* wl_en in the idle and pd cycles
.meas tran wl_en_write_idle pp v(wl_en) from={t_edge4} to={t_edge5}
.meas tran wl_en_write_pd pp v(wl_en) from={t_edge6} to={t_edge7}
.meas tran wl_en_spurious param='max(wl_en_write_idle, wl_en_write_pd)/vdd'

* sae width of each read at half supply
.meas tran sae_read1 trig v(sae) val='vdd/2' td={t_edge1} rise=1 targ v(sae) val='vdd/2' td={t_edge1} fall=1
.meas tran sae_read2 trig v(sae) val='vdd/2' td={t_edge2} rise=1 targ v(sae) val='vdd/2' td={t_edge2} fall=1
.meas tran sae_width_ns param='1e9*min(sae_read1, sae_read2)'

* The precharge must not start before the wordline of the read is off: the
* gap from wl0 below 0.1 of the supply to pre_n below 0.9 of it, where its
* devices are still off, in each read.
.meas tran sae_rise1 when v(sae)='vdd/2' rise=1 td={t_edge1}
.meas tran sae_rise2 when v(sae)='vdd/2' rise=1 td={t_edge2}
.meas tran wl_off1 when v(wl0)='0.1*vdd' fall=1 td={t_edge1}
.meas tran wl_off2 when v(wl0)='0.1*vdd' fall=1 td={t_edge2}
.meas tran pre_on1 when v(pre_n)='0.9*vdd' fall=1 td={t_edge1}
.meas tran pre_on2 when v(pre_n)='0.9*vdd' fall=1 td={t_edge2}
.meas tran wl_pre_gap_ns param='1e9*min(pre_on1-wl_off1, pre_on2-wl_off2)'
.meas tran sae_to_wl_off_ns param='1e9*max(wl_off1-sae_rise1, wl_off2-sae_rise2)'

.save v(clk) v(wen) v(rwl_en) v(wl_en) v(sae) v(wl0) v(pre_n)
.tran 100p {t_stop}

.control
set num_threads=1
.endc
.end
