sram16x16 power: read current and power-down current from VDD

.include bench/macro.spice
.include bench/power_stimulus.spice

.save i(Vsupply) i(Vdriver) v(clk) v(pd) v(ready)
.tran 100p {t_stop}

* whole cycles only, so the averages hold every edge once
.meas tran read_amps avg i(Vsupply) from={t_read_from} to={t_read_to}
.meas tran pd_amps avg i(Vsupply) from={t_pd_from} to={t_pd_to}
.meas tran pd_input_amps avg i(Vdriver) from={t_pd_from} to={t_pd_to}
.meas tran idd_read_ma param='-1e3*read_amps'
.meas tran idd_pd_ua param='-1e6*pd_amps'

* what the input drivers deliver in power-down, the running clock's own
* charge included
.meas tran idd_in_pd_ua param='-1e6*pd_input_amps'

.control
set num_threads=1
.endc
.end
