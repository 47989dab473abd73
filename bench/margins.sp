sram16x16 margins: read and hold static noise margin and write margin of the bitcell

Vvdd vdd 0 {vdd}
Vdriver vdrv 0 {vdd}

* bitlines at the precharge level
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}

Vwl wl_src 0 {vdd}
Xdrv_wl wl wl_src vdrv 0 sg13g2_buf_4
Xwire_wl wl 0 cparasitic c=5f

Xcell bl blb wl q qb vdd 0 bitcell

* Each storage node has its own sweep source behind a resistor that is
* altered between 1 mOhm and 1 TOhm, so one instance, with one mismatch
* draw, gives both half-cell curves.
Vq q_src 0 0
Rq q_src q 1e12
Vqb qb_src 0 0
Rqb qb_src qb 1e12

* The node set starts the write sweep from a stored 1 on q. It is released
* once the first point converges, so the driven sweeps keep their own
* solutions within the solver tolerance.
.nodeset v(q)={vdd} v(qb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(bl) v(q) v(qb)

op
let top = v(vdd)
set top = "$&top"

* read: wordline high
alter rqb 1e-3
dc vqb 0 $top 2m
wrdata read_qb.dat v(q) v(qb)
alter rqb 1e12
alter rq 1e-3
dc vq 0 $top 2m
wrdata read_q.dat v(q) v(qb)
alter rq 1e12

* hold: wordline low
alter vwl dc=0
alter rqb 1e-3
dc vqb 0 $top 2m
wrdata hold_qb.dat v(q) v(qb)
alter rqb 1e12
alter rq 1e-3
dc vq 0 $top 2m
wrdata hold_q.dat v(q) v(qb)
alter rq 1e12

* write: wordline high, bl swept down
alter vwl dc=$top
dc vbl $top 0 -1m
wrdata write.dat v(bl) v(q) v(qb)
.endc
.end
