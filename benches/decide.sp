* decide: cold samples 10 mV beyond each threshold (rows decide, decide_time). The trips are
* first found in hold mode with the trip bench's search; the cold samples are placed from the
* cell when the flag moved in its fine pass (within about 0.5 mV of the trip bench's figure,
* which post.py prints as hold_fall_v and hold_rise_v); then four samples, each from every
* node discharged (a fresh operating point with the monitor off), settle = 64, the strobe
* 20 ns after a clock edge (the worst phase), the flag preset by .ic to the state that selects
* the threshold's tap:
*   fall_below: flag 0, cell 10 mV below the falling trip: must set
*   fall_above: flag 0, cell 10 mV above it: must stay 0
*   rise_above: flag 1, cell 10 mV above the rising trip: must clear
*   rise_below: flag 1, cell 10 mV below it: must stay 1
* Prints errors (judged 70 us after the strobe), flag_us (strobe to the flag's capture, worst
* of the four), and the hold-mode trips hold_fall_v and hold_rise_v.
.include $ROOT/circuits/kosdip_afe.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/benches/include/hold_search.spice
.control
* fine trips from the hold search's last run
meas tran t_rf when v(flag)=0.6 fall=1
meas tran t_ff when v(flag)=0.6 rise=1 td=278u
meas tran v_rf find v(cell) at=$&t_rf
meas tran v_ff find v(cell) at=$&t_ff
* the four cells, kept as control variables: vectors of this plot are gone after a reset
let lv = v_ff - 0.01
set lv_fall_below = $&lv
let lv = v_ff + 0.01
set lv_fall_above = $&lv
let lv = v_rf + 0.01
set lv_rise_above = $&lv
let lv = v_rf - 0.01
set lv_rise_below = $&lv
alterparam hold_on = 0
alterparam stb_on = 1
alterparam rst_afe = 0
* fall_below
alterparam f0 = 0
alterparam v1 = $lv_fall_below
alterparam v2 = $lv_fall_below
alterparam v3 = $lv_fall_below
alterparam vt = $lv_fall_below
alterparam v6 = $lv_fall_below
alterparam v7 = $lv_fall_below
reset
tran 20n 85u uic
wrdata decide_fall_below.dat v(vdd) v(flag) v(cap) v(strobe)
* fall_above
alterparam f0 = 0
alterparam v1 = $lv_fall_above
alterparam v2 = $lv_fall_above
alterparam v3 = $lv_fall_above
alterparam vt = $lv_fall_above
alterparam v6 = $lv_fall_above
alterparam v7 = $lv_fall_above
reset
tran 20n 85u uic
wrdata decide_fall_above.dat v(vdd) v(flag) v(cap) v(strobe)
* rise_above
alterparam f0 = 1
alterparam v1 = $lv_rise_above
alterparam v2 = $lv_rise_above
alterparam v3 = $lv_rise_above
alterparam vt = $lv_rise_above
alterparam v6 = $lv_rise_above
alterparam v7 = $lv_rise_above
reset
tran 20n 85u uic
wrdata decide_rise_above.dat v(vdd) v(flag) v(cap) v(strobe)
* rise_below
alterparam f0 = 1
alterparam v1 = $lv_rise_below
alterparam v2 = $lv_rise_below
alterparam v3 = $lv_rise_below
alterparam vt = $lv_rise_below
alterparam v6 = $lv_rise_below
alterparam v7 = $lv_rise_below
reset
tran 20n 85u uic
wrdata decide_rise_below.dat v(vdd) v(flag) v(cap) v(strobe)
.endc
.end
