sequencer transistor-level smoke test, tt, 1.2 V

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../build/spice/sequencer.spice

* supply ramp with pd held high, clock edges at 5, 15 and 25 ns before the release
Vdd vdd 0 PWL(0 0 1n 1.2)
Vss vss 0 0
Vclk clk 0 PULSE(0 1.2 4.975n 50p 50p 4.95n 10n)

* release 0.5 ns after the third edge, then a pulse that spans only the edge at 55 ns
Vpd pd 0 PWL(0 0 1n 1.2 25.475n 1.2 25.525n 0 51.975n 0 52.025n 1.2 55.475n 1.2 55.525n 0)

Xdut clk pd header_on discharge wl_clamp prst iso_n ready clock_enable vdd vss sequencer

Cheader header_on 0 5f
Cdischarge discharge 0 5f
Cclamp wl_clamp 0 5f
Cprst prst 0 5f
Ciso iso_n 0 5f
Cready ready 0 5f

.control
set num_threads=1
option noinit
tran 5p 90n

* ready rises after each wake, 40 ns and 70 ns are the falling edges that end WAKE
meas tran ready_rise_1 when v(ready)=0.6 rise=1
meas tran ready_rise_2 when v(ready)=0.6 rise=2
meas tran ready_fall_pulse when v(ready)=0.6 fall=1 from=45n
meas tran ready_max_powerup max v(ready) from=0 to=35n
meas tran header_min_pulse min v(header_on) from=45n to=90n
meas tran iso_min_drain min v(iso_n) from=55.2n to=64.9n

echo "ready rises at $&ready_rise_1 s and $&ready_rise_2 s"

let ok_first = ready_rise_1 gt 40n and ready_rise_1 lt 41n
let ok_second = ready_rise_2 gt 70n and ready_rise_2 lt 71n
let ok_fall = ready_fall_pulse gt 52n and ready_fall_pulse lt 52.5n
let ok_powerup = ready_max_powerup lt 0.3
let ok_header = header_min_pulse gt 1.1
let ok_iso = iso_min_drain gt 1.1
if ok_first and ok_second and ok_fall and ok_powerup and ok_header and ok_iso
  echo "smoke: pass"
  quit 0
end
echo "smoke: FAIL"
quit 1
.endc

.end
