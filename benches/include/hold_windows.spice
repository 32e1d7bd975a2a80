* hold-mode trip windows for the trip and decide benches

* ramp_scale multiplies the windows' rates (decide 2, the lag check 0.25)
.param ramp_scale=1
.param hold_on=1 stb_on=0 rst_afe=1 f0=0 tstb=10.52u vcold=1.8

* stimulus through 100 ohm, 5 ns edges
Vdd vdd 0 pwl(0 0 1u {vdd})
Vcell cell 0 pwl(0 0 1u {1.64*hold_on + vcold*(1-hold_on)})
Rcell cell vbat 100
Vclk clk_s 0 pulse(0 {vdd} 0.5u 5n 5n 0.495u 1u)
Rclk clk_s clk 100
Vhold hold_s 0 pwl(0 0 2.02u 0 2.025u {vdd*hold_on})
Rhold hold_s hold 100
Vstb stb_s 0 pwl(0 0 {tstb} 0 {tstb+5n} {vdd*stb_on} {tstb+205n} {vdd*stb_on} {tstb+210n} 0)
Rstb stb_s strobe 100
Vscale scale 0 {ramp_scale}

* the flag latch's reset follows the sequencer's in hold mode only, so a cold sample keeps its preset
Vrsts rsts 0 pwl(0 0 1.2u 0 1.205u {vdd})
Rrsts rsts rst_seq 100
Vrsta rsta 0 pwl(0 {vdd*(1-rst_afe)} 1.2u {vdd*(1-rst_afe)} 1.205u {vdd})
Rrsta rsta rst_afe 100
Vlo lo 0 0

* settle = 64
Xseq clk rst_seq strobe hold lo vdd lo lo lo lo lo lo flag on sel latch cap busy kosdip_seq_dig
Xafe vbat 0 vdd rst_afe on sel latch cap flag flag_b 0 0 0 0 0 kosdip_afe
.ic v(flag)={f0*vdd} v(flag_b)={(1-f0)*vdd}

* Sparse, ngspice's default solver: with KLU the trip bench at tt sample 1 stopped at a Q2 unit
* (timestep too small, 7 ns after a latch edge) and Sparse runs it through, with the same figures
* elsewhere and in the same time; Sparse stops seed 12 the same way instead (sim-npn-klu.md)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vdd) v(cell) v(vbat) v(flag) v(cap) v(hold) v(xafe.latch_h) v(xafe.vbat_sw) v(xafe.vref) v(xafe.tap_a) v(xafe.tap_b) v(scale)

* Two hold periods, a window each. The cell is taken to each window's start during the settle
* count, which has no latch edge and runs at ngspice's default truncation tolerance, so the
* decisions are spent near the trip; the windows go back to the 1 that the XSPICE parts set,
* since at 7 their latch edges stop npn13G2 units. Clock edges rise at 0.5 us and every 1 us
* after. The first latch edge of a hold period comes 66 us after the first rising clock edge of
* hold, and one cycle later (69.5 us) in the first period, whose clock edge at 2.5 us the
* sequencer still spends leaving reset.

* falling window: hold from 2.02 us with the cell at 1.64 V, amid the trips of the corners and
* seeds; at 50 us, once the prediction from vref and tap A is within 1 mV at every corner (vref
* rings after its start-up until about 52 us at slow_cold), the cell goes 9 mV above it, over 6 us
* and 13 us before the first latch edge (69.5 us), and the prediction is read again 0.7 us before
* that edge; starting near the trips keeps the move small, since vref rings after a supply move
* for up to 20 us in proportion to its slope
option xtrtol=7
stop when time > 50u
tran 250n 600u uic
let k = v(scale)[0]
let n = length(time) - 1
let p1 = v(xafe.vref)[n]*v(vbat)[n]/v(xafe.tap_a)[n]
if p1 lt 1.3 or p1 gt 1.78
  echo "hold windows: no usable prediction at 50 us"
  quit 1
end
let v1 = p1 + 9m
delete all
alter @vcell[pwl] = [ 0 0 1u 1.64 50.5u 1.64 56.5u $&v1 ]
stop when time > 68.8u
resume
option xtrtol=1
let n = length(time) - 1
if vecmax(v(xafe.latch_h)) gt 0.3
  echo "hold windows: latch_h rose before the ratios were read"
  quit 1
end
let pred_fall = v(xafe.vref)[n]*v(vbat)[n]/v(xafe.tap_a)[n]
let pred_rise = v(xafe.vref)[n]*v(vbat)[n]/v(xafe.tap_b)[n]
let v_start = v(cell)[n]
echo "hold windows: falling predictions $&p1 $&pred_fall V, cell $&v_start V"
if pred_fall lt 1.3 or pred_fall gt 1.78 or pred_rise lt pred_fall
  echo "hold windows: no usable prediction from vref and the taps"
  quit 1
end
if v(flag)[n] gt 0.6
  echo "hold windows: the flag is set before the falling window"
  quit 1
end
if v_start lt pred_fall + 5m or v_start gt pred_fall + 14m
  echo "hold windows: the cell is not 5 to 14 mV above the falling prediction at 68.8 us"
  quit 1
end

* 0.5 mV a decision to 9 mV below the prediction, where the trips of the seeds lie and the
* ramp's lag must be small, then 1 mV to 15 mV below (ramp_scale multiplies both rates)
let ta = 69.6u
let vc = pred_fall - 9m
let tc = ta + (v_start - vc)/0.5m/k*2u
let ve = pred_fall - 15m
let te = tc + 6/k*2u
let t_end = te + 2.5u
delete all
stop when v(flag) gt 0.6
stop when time > $&t_end
alter @vcell[pwl] = [ 0 0 1u 1.64 50.5u 1.64 56.5u $&v1 $&ta $&v_start $&tc $&vc $&te $&ve ]
resume
let n = length(time) - 1
let t_fall = time[n]
let v_fall = v(cell)[n]
if v(flag)[n] lt 0.6
  echo "hold windows: the falling window ended without a toggle"
  quit 1
end

* rising window: hold falls at once and rises again 11.5 to 12.5 us later, 20 ns after a clock
* edge as at 2.02 us, for a second settle count. The cell stops where it is, and while the
* monitor is off it goes 2 mV below the rising trip expected from the first prediction and the
* falling trip's distance from its own (the same comparator offset, less the ramp's lag both
* ways); 19 us before the first latch edge, as at 50.5 us, it goes to 2 mV below the trip
* expected from a new prediction from vref and tap B, and the window starts there
let off_fall = v_fall - pred_fall
let vdd_now = v(vdd)[n]
let th = t_fall + 0.1u
let th_end = th + 5n
let edge = (ceil(th*1e6 + 11.5) + 0.5)*1u
let th2 = edge - 480n
let th2_end = th2 + 5n
let latch2 = edge + 66u
let tm1 = th + 4u
let tm2 = th + 8u
let w1 = pred_rise + off_fall - 2m
alter @vhold[pwl] = [ 0 0 2.02u 0 2.025u $&vdd_now $&th $&vdd_now $&th_end 0 $&th2 0 $&th2_end $&vdd_now ]
if t_fall gt tc
  alter @vcell[pwl] = [ 0 0 1u 1.64 50.5u 1.64 56.5u $&v1 $&ta $&v_start $&tc $&vc $&t_fall $&v_fall $&tm1 $&v_fall $&tm2 $&w1 ]
else
  alter @vcell[pwl] = [ 0 0 1u 1.64 50.5u 1.64 56.5u $&v1 $&ta $&v_start $&t_fall $&v_fall $&tm1 $&v_fall $&tm2 $&w1 ]
end

* the decision that toggled, and any that follows before the monitor is off, at tolerance 1
let t_quiet = th + 4u
delete all
stop when time > $&t_quiet
resume
option xtrtol=7
let t_move = latch2 - 19.5u
delete all
stop when time > $&t_move
resume
let n = length(time) - 1
let p2r = v(xafe.vref)[n]*v(vbat)[n]/v(xafe.tap_b)[n]
if p2r lt pred_fall or p2r gt 1.85
  echo "hold windows: no usable rising prediction in the second settle"
  quit 1
end
let w2 = p2r + off_fall - 2m
let tw1 = t_move + 0.5u
let tw2 = t_move + 6.5u
if t_fall gt tc
  alter @vcell[pwl] = [ 0 0 1u 1.64 50.5u 1.64 56.5u $&v1 $&ta $&v_start $&tc $&vc $&t_fall $&v_fall $&tm1 $&v_fall $&tm2 $&w1 $&tw1 $&w1 $&tw2 $&w2 ]
else
  alter @vcell[pwl] = [ 0 0 1u 1.64 50.5u 1.64 56.5u $&v1 $&ta $&v_start $&t_fall $&v_fall $&tm1 $&v_fall $&tm2 $&w1 $&tw1 $&w1 $&tw2 $&w2 ]
end
let t_read = latch2 - 0.7u
delete all
stop when time > $&t_read
resume
option xtrtol=1
let n = length(time) - 1
if v(flag)[n] lt 0.6
  echo "hold windows: the flag cleared before the rising window"
  quit 1
end
let after_quiet = time gt t_quiet
if vecmax(v(xafe.latch_h)*after_quiet) gt 0.3
  echo "hold windows: latch_h rose while the monitor should have been off or settling"
  quit 1
end
let pred_rise2 = v(xafe.vref)[n]*v(vbat)[n]/v(xafe.tap_b)[n]
let v_start2 = v(cell)[n]
let expected = pred_rise2 + off_fall
echo "hold windows: rising predictions $&pred_rise $&p2r $&pred_rise2 V, cell $&v_start2 V"
if v_start2 lt expected - 5m or v_start2 gt expected + 0.5m
  echo "hold windows: the cell is not 0 to 5 mV below the rising trip expected at the second settle's end"
  quit 1
end

* 0.5 mV a decision to 12 mV above the new prediction, where the rising trips lie, then 1 mV to
* 15 mV above
let ta2 = latch2 + 0.1u
let vc2 = pred_rise2 + 12m
let tc2 = ta2 + (vc2 - v_start2)/0.5m/k*2u
let ve2 = pred_rise2 + 15m
let te2 = tc2 + 3/k*2u
let t_end = te2 + 2.5u
delete all
stop when v(flag) lt 0.6
stop when time > $&t_end
if t_fall gt tc
  alter @vcell[pwl] = [ 0 0 1u 1.64 50.5u 1.64 56.5u $&v1 $&ta $&v_start $&tc $&vc $&t_fall $&v_fall $&tm1 $&v_fall $&tm2 $&w1 $&tw1 $&w1 $&tw2 $&w2 $&ta2 $&v_start2 $&tc2 $&vc2 $&te2 $&ve2 ]
else
  alter @vcell[pwl] = [ 0 0 1u 1.64 50.5u 1.64 56.5u $&v1 $&ta $&v_start $&t_fall $&v_fall $&tm1 $&v_fall $&tm2 $&w1 $&tw1 $&w1 $&tw2 $&w2 $&ta2 $&v_start2 $&tc2 $&vc2 $&te2 $&ve2 ]
end
resume

* finish the decision that toggled
let n = length(time) - 1
let hold_done = v(flag)[n] lt 0.6
let t_stop = time[n] + 1.5u
delete all
stop when time > $&t_stop
resume
wrdata hold.dat v(vdd) v(cell) v(vbat) v(flag) v(cap) v(hold) v(xafe.latch_h) v(xafe.vbat_sw) v(xafe.vref) v(xafe.tap_a) v(xafe.tap_b)
.endc
