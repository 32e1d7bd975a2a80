* decide: cold samples at most 10 mV beyond each threshold, placed from the hold-mode trips
.include $ROOT/circuits/kosdip_afe.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/benches/include/hold_windows.spice
.param ramp_scale=2

.control
if hold_done = 0
  echo "decide: the hold-mode windows found no trips"
  quit 1
end

* each trip halfway between the toggling decision and the one before it (2 us earlier)
meas tran t_set when v(flag)=0.6 rise=1
meas tran t_clear when v(flag)=0.6 fall=1
let t_from = t_set - 1.2u
meas tran t_latch_set when v(xafe.latch_h)=0.5 rise=1 td=$&t_from
let t_from = t_clear - 1.2u
meas tran t_latch_clear when v(xafe.latch_h)=0.5 rise=1 td=$&t_from
let t_before = t_latch_set - 2u
meas tran v_set find v(cell) at=$&t_latch_set
meas tran v_set_before find v(cell) at=$&t_before
let t_before = t_latch_clear - 2u
meas tran v_clear find v(cell) at=$&t_latch_clear
meas tran v_clear_before find v(cell) at=$&t_before
let fall_trip = (v_set + v_set_before)/2
let rise_trip = (v_clear + v_clear_before)/2

* cells and presets, kept as strings: this plot's vectors go with the reset
* the hold-mode trips lag the static thresholds by up to about 2.5 mV (falling low, rising high),
* so a sample that must move the flag sits 8 mV past its hold trip and one that must keep it
* 10 mV: neither is more than 10 mV from the static threshold
let cell = fall_trip - 8m
set cell_fall_below = "$&cell"
let cell = fall_trip + 10m
set cell_fall_above = "$&cell"
let cell = rise_trip + 8m
set cell_rise_above = "$&cell"
let cell = rise_trip - 10m
set cell_rise_below = "$&cell"

* every node discharged, settle 64, strobe 20 ns after a clock edge, flag preset by .ic; one
* latch edge each, at ngspice's default truncation tolerance
delete all
option xtrtol=7
alterparam hold_on = 0
alterparam stb_on = 1
alterparam rst_afe = 0
alterparam f0 = 0
alterparam vcold = $cell_fall_below
reset
tran 250n 85u uic
wrdata decide_fall_below.dat v(vdd) v(cell) v(flag) v(cap) v(strobe)
alterparam vcold = $cell_fall_above
reset
tran 250n 85u uic
wrdata decide_fall_above.dat v(vdd) v(cell) v(flag) v(cap) v(strobe)
alterparam f0 = 1
alterparam vcold = $cell_rise_above
reset
tran 250n 85u uic
wrdata decide_rise_above.dat v(vdd) v(cell) v(flag) v(cap) v(strobe)
alterparam vcold = $cell_rise_below
reset
tran 250n 85u uic
wrdata decide_rise_below.dat v(vdd) v(cell) v(flag) v(cap) v(strobe)
.endc
.end
