sram16x16 wake: wake-up after power-down, with retention

.include bench/macro.spice
.include bench/wake_stimulus.spice

.control
set num_threads=1
save v(clk) v(pd) v(ready) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xdut.vddp)
+ v(xdut.clock_enable) v(xdut.clk_periphery)
* steps of up to 0.1 ns between the clock edges: 1 ns stopped the start-up at
* ss and -40 C, and 0.5 and 0.25 ns the wake-up at sf and ss (doc/failures.rst)
tran 100p $&t_stop 0 0.1n
set wr_singlescale
set wr_vecnames
rusage time
wrdata wake.dat v(clk) v(pd) v(ready) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xdut.vddp)
+ v(xdut.clock_enable) v(xdut.clk_periphery)
.endc
.end
