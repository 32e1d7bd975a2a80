* hold-mode trip windows for the trip and decide benches

* ramp_scale sets the rate past each window's first 8 or 14 decisions (decide 2, the lag check 0.25)
.param ramp_scale=1
.param hold_on=1 stb_on=0 rst_afe=1 f0=0 tstb=10.52u vcold=1.8

* stimulus through 100 ohm, 5 ns edges
Vdd vdd 0 pwl(0 0 1u {vdd})
Vcell cell 0 pwl(0 0 1u {1.8*hold_on + vcold*(1-hold_on)})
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

* run 1: hold at 1.80 V through the settle count; stop before the first latch edge (69.5 us)
* the settle has no latch edge and runs at ngspice's default truncation tolerance; the windows
* go back to the 1 that the XSPICE parts set, since at 7 their latch edges stop npn13G2 units
option xtrtol=7
stop when time > 68.8u
tran 250n 600u uic
option xtrtol=1
let n = length(time) - 1
let latch_high = vecmax(v(xafe.latch_h))
if latch_high > 0.3
  echo "hold windows: latch_h rose before the ratios were read"
  quit 1
end
let vref_now = v(xafe.vref)[n]
let vbat_now = v(vbat)[n]
let pred_fall = vref_now*vbat_now/v(xafe.tap_a)[n]
let pred_rise = vref_now*vbat_now/v(xafe.tap_b)[n]
let k = v(scale)[0]
if pred_fall < 1.3 or pred_fall > 1.78 or pred_rise < pred_fall
  echo "hold windows: no usable prediction from vref and the taps"
  quit 1
end

* falling window, +15 to -15 mV about the prediction
* the cell slows down over 16 us from 1.80 V to the window, because vref rings for about 15 us
* after a supply step and its overshoot would move the trip at the window's start; then 8
* decisions at 1 mV, 0.5 mV a decision from +7 to -9 mV, where the trips of the seeds lie and the
* ramp's lag must be small, and 1 mV to the end (ramp_scale multiplies the last two rates)
let ta = 69.6u
let t1 = 74.6u
let v1 = pred_fall + 60m
let t2 = 79.6u
let v2 = pred_fall + 27m
let tb = 85.6u
let va = pred_fall + 15m
let tc = tb + 8*2u
let vc = pred_fall + 7m
let td = tc + 32/k*2u
let vd = pred_fall - 9m
let te = td + 6/k*2u
let ve = pred_fall - 15m
let t_end = te + 2.5u
delete all
stop when v(flag) > 0.6
stop when time > $&t_end
alter @vcell[pwl] = [ 0 0 1u 1.8 $&ta 1.8 $&t1 $&v1 $&t2 $&v2 $&tb $&va $&tc $&vc $&td $&vd $&te $&ve ]
resume

* rising window, -20 to +15 mV about the prediction, 4 us from the falling toggle: 14 decisions
* at 1 mV, then 0.5 mV a decision to +12 mV and 1 mV to the end (the rising trips lie higher)
let n = length(time) - 1
let t_now = time[n]
let v_now = v(cell)[n]
if v(flag)[n] lt 0.6
  echo "hold windows: the falling window ended without a toggle"
  quit 1
end
let tb = t_now + 4u
let va = pred_rise - 20m
let tc = tb + 14*2u
let vc = pred_rise - 6m
let td = tc + 36/k*2u
let vd = pred_rise + 12m
let te = td + 3/k*2u
let ve = pred_rise + 15m
let t_end = te + 2.5u
delete all
stop when v(flag) < 0.6
stop when time > $&t_end
alter @vcell[pwl] = [ 0 0 1u 1.8 $&t_now $&v_now $&tb $&va $&tc $&vc $&td $&vd $&te $&ve ]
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
