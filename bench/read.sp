sram16x16 read: access time, far word, every bit both ways

.include bench/macro.spice
.include bench/read_stimulus.spice

.control
set num_threads=1
save v(clk) v(pd) v(ready) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xdut.wl0) v(xdut.wl15) v(xdut.rwl1) v(xdut.sae)
+ v(xdut.xarray.bl15) v(xdut.xarray.blb15) v(xdut.pre_n) v(xdut.done) v(xdut.vddp)
* steps of up to 0.1 ns between the clock edges: 1 ns stopped the start-up at
* ss and -40 C, and 0.5 and 0.25 ns the wake-up at sf and ss (doc/failures.rst)
tran 100p $&t_stop 0 0.1n
set wr_singlescale
set wr_vecnames
rusage time
wrdata read.dat v(clk) v(pd) v(ready) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xdut.wl0) v(xdut.wl15) v(xdut.rwl1) v(xdut.sae)
+ v(xdut.xarray.bl15) v(xdut.xarray.blb15) v(xdut.pre_n) v(xdut.done) v(xdut.vddp)
.endc
.end
