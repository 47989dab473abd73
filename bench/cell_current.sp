sram16x16 cell current: read current of an array cell and of the replica cells

* The bitlines are held at VDD by ideal sources, which serve as ammeters.
Vvdd vdd 0 {vdd}
Vdriver vdrv 0 {vdd}
Vbl bl 0 {vdd}
Vrbl rbl 0 {vdd}
Vobl obl 0 {vdd}

* one wordline for the three cells, raised at 1 ns
Vwl wl_src 0 PWL(0 0 1.0n 0 1.1n {vdd})
Xdrv_wl wl wl_src vdrv 0 sg13g2_buf_4
Xwire_wl wl 0 cparasitic c=5f

* array cell storing 0
Xarray_cell bl vdd wl q qb vdd 0 bitcell
.ic v(q)=0 v(qb)={vdd}

* replica cell, a hardwired 0 through its own pull-down
Xreplica_cell rbl vdd wl q_replica vdd vdd 0 bitcell

* earlier replica cell, storage node tied to VSS, so the pass gate alone
Xold_cell obl vdd wl 0 vdd vdd 0 bitcell

.tran 10p 3n

.meas tran array_amps avg i(Vbl) from=2.5n to=3n
.meas tran replica_amps avg i(Vrbl) from=2.5n to=3n
.meas tran old_amps avg i(Vobl) from=2.5n to=3n
.meas tran q_volts find v(q) at=3n
.meas tran cell_ua param='-1e6*array_amps'
.meas tran replica_ua param='-1e6*replica_amps'
.meas tran old_replica_ua param='-1e6*old_amps'
.meas tran replica_ratio param='replica_ua/cell_ua'
.meas tran old_replica_ratio param='old_replica_ua/cell_ua'
.meas tran read_bump_mv param='1000*q_volts'

.control
set num_threads=1
.endc
.end
