* model: vref, tap ratios and clocked offset in place at the predicted trip, then the falling trip
.include @HEADER@
* the sequencer's XSPICE parts lower every device's truncation tolerance to 1; xtrtol 7 gives the
* analog devices ngspice's default back, about 30% fewer time points (doc/notes/sim-xtrtol.md)
.options xtrtol=7
.include @NETLIST@
@AFE@
@SEQUENCER@

* elements and order as the trip bench, so the mismatch draws are its own
.param ramp_scale=1
.param hold_on=1 stb_on=0 rst_afe=1 f0=0 tstb=10.52u vcold=1.8
Vdd vdd 0 pwl(0 0 1u {vdd})
Vcell cell 0 pwl(0 0 1u @SETTLE@)
Rcell cell vbat 100
Vclk clk_s 0 pulse(0 {vdd} 0.5u 5n 5n 0.495u 1u)
Rclk clk_s clk 100
Vhold hold_s 0 pwl(0 0 2.02u 0 2.025u {vdd*hold_on})
Rhold hold_s hold 100
Vstb stb_s 0 pwl(0 0 {tstb} 0 {tstb+5n} {vdd*stb_on} {tstb+205n} {vdd*stb_on} {tstb+210n} 0)
Rstb stb_s strobe 100
Vscale scale 0 {ramp_scale}
Vrsts rsts 0 pwl(0 0 1.2u 0 1.205u {vdd})
Rrsts rsts rst_seq 100
Vrsta rsta 0 pwl(0 {vdd*(1-rst_afe)} 1.2u {vdd*(1-rst_afe)} 1.205u {vdd})
Rrsta rsta rst_afe 100
Vlo lo 0 0
Xseq clk rst_seq strobe hold lo vdd lo lo lo lo lo lo flag on sel latch cap busy kosdip_seq_dig
Xafe vbat 0 vdd rst_afe on sel latch cap flag flag_b 0 0 0 0 0 kosdip_afe_model
.ic v(flag)={f0*vdd} v(flag_b)={(1-f0)*vdd}
.options klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vdd) v(cell) v(vbat) v(flag) v(cap) v(hold) v(rst_afe) v(xafe.latch_h) v(xafe.vbat_sw) v(xafe.vref) v(xafe.tap_a) v(xafe.tap_b) v(xafe.vtap) v(xafe.vtap_cmp) v(xafe.outp) v(xafe.outn) @SAVE@

* predict from vref and tap A during the cold settle at @SETTLE@ V, then take the cell to the
* prediction in 6 us; vref rings for some 15 us after a supply move, which is over before the
* first latch edge at 69.5 us
stop when time > @PREDICT_AT@
tran 250n 600u uic
let n = length(time) - 1
if vecmax(v(xafe.latch_h)) gt 0.3
  echo "model: latch_h rose before the settle was read"
  quit 1
end
let vdd_now = v(vdd)[n]
let vref_settle = v(xafe.vref)[n]
let vbat_settle = v(vbat)[n]
let pred = vref_settle*vbat_settle/v(xafe.tap_a)[n]
let t_settle = time[n]
let tap_a_settle = v(xafe.tap_a)[n]
let tap_b_settle = v(xafe.tap_b)[n]
echo "model: settle time= $&t_settle vref= $&vref_settle vbat= $&vbat_settle tap_a= $&tap_a_settle tap_b= $&tap_b_settle"
if pred lt 1.3 or pred gt 1.78
  echo "model: no usable prediction from the settle"
  quit 1
end
@APPROACH@
delete all
stop when time > 68.8u
resume
let n = length(time) - 1
if vecmax(v(xafe.latch_h)) gt 0.3
  echo "model: latch_h rose before 68.8 us"
  quit 1
end

* the flag latch is held in reset from here to the window, so sel and the tap stay put while
* the offset is searched
alter @vrsta[pwl] = [ 0 0 1.2u 0 1.205u $&vdd_now 68.9u $&vdd_now 68.905u 0 ]

* offset search, one hold-mode decision a step
* the search source first holds the comparator's input @HOLD_MV@ mV above its threshold for @HOLD@
* decisions, because the falling trip is met after a run of unflagged decisions; vref and the
* taps are read at the end of that run
* each step is set 0.3 us after a latch edge from vref and vtap read 0.9 us earlier, away
* from the kickback; the steps shrink by 1.4, not 2, so that a decision that the
* preamplifier's memory of the last step got wrong is undone by the later ones
let hold_mv = @HOLD_MV@
let delta = hold_mv*1m
let vs_now = v(xafe.vref)[n] - v(xafe.vtap)[n] + delta
let t_now = time[n]
let t_ramp = t_now + 20n
alter @v.xafe.vsearch[pwl] = [ 0 0 $&t_now 0 $&t_ramp $&vs_now ]
delete all
compose step values @STEPS@
let decisions = length(step) + 1
let first_latch = @FIRST_LATCH@
let j = 1 - @HOLD@
while j le decisions
  let t_quiet = first_latch + (j - 1)*2u - 0.6u
  stop when time > $&t_quiet
  resume
  let n = length(time) - 1
  let t_quiet = time[n]
  let vref_quiet = v(xafe.vref)[n]
  let vtap_quiet = v(xafe.vtap)[n]
  let tap_quiet = v(xafe.tap_a)[n]
  let tap_b_quiet = v(xafe.tap_b)[n]
  let vbat_quiet = v(vbat)[n]
  let difference = vref_quiet - vtap_quiet
  echo "model: quiet $&j time= $&t_quiet vref= $&vref_quiet vtap= $&vtap_quiet tap_a= $&tap_quiet tap_b= $&tap_b_quiet vbat= $&vbat_quiet"
  if j eq 0
    let vref_in = vref_quiet
    let tap_in = tap_quiet
    let vbat_in = vbat_quiet
    echo "model: inputs time= $&t_quiet vref= $&vref_quiet tap_a= $&tap_quiet tap_b= $&tap_b_quiet vbat= $&vbat_quiet"
@STATE@
  end
  delete all
  let t_set = first_latch + (j - 1)*2u + 0.3u
  stop when time > $&t_set
  resume
  let n = length(time) - 1
  let t_now = time[n]
  if j gt 0
    let high = v(xafe.vbat_sw)[n]
    let outp = v(xafe.outp)[n]
    let outn = v(xafe.outn)[n]
    if v(xafe.latch_h)[n] lt 0.5*high or abs(outp - outn) lt 0.5*high
      echo "model: decision $&j undecided at $&t_now"
      quit 1
    end
    let flagged = outp gt outn
    echo "model: decision $&j input= $&delta flagged= $&flagged"
    if j lt decisions
      let k = j - 1
      let size = step[k]
      if flagged
        let delta = delta + size
      else
        let delta = delta - size
      end
    end
  end
  if j eq 0
    let delta = 0
  end
  if j lt decisions
    let vs_new = difference + delta
  else
    let vs_new = 0
  end
  let t_ramp = t_now + 20n
  if j eq decisions
    let t_ramp = t_now + 1u
  end
  alter @v.xafe.vsearch[pwl] = [ 0 0 $&t_now $&vs_now $&t_ramp $&vs_new ]
  let vs_now = vs_new
  delete all
  let j = j + 1
end

* the model's trip, for the window only; model/bench.py computes the printed figures again
* from the logged values
let last = length(step) - 1
let size = step[last]/2
if flagged
  let vos = delta + size
else
  let vos = delta - size
end
let model_fall = (vref_in + vos)*vbat_in/tap_in
echo "model: window centre= $&model_fall"

* falling window, +@WINDOW_MV@ to -@WINDOW_MV@ mV about the model's trip, at 2 mV a decision down to +@FAST_MV@ mV
* and 1 mV a decision from there; the preamplifier has forgotten the faster part some six
* decisions before the trip
* the cell rises to the window's top in 3.7 us and stays there for two more decisions in reset,
* because the preamplifier still remembers the search's last inputs and vref rings after the
* rise (some 3 mV after 17 mV in 2 us); the flag latch leaves reset after the third
* decision's cap pulse
let n = length(time) - 1
let t_now = time[n]
let top = model_fall + @WINDOW_MV@m
let knee = model_fall + @FAST_MV@m
let bottom = model_fall - @WINDOW_MV@m
let t_start = first_latch + (decisions + 3)*2u
let t_top = t_start - 4u
let t_release = t_start - 0.6u
let t_released = t_release + 5n
let t_knee = t_start + (@WINDOW_MV@ - @FAST_MV@)/2*2u
let t_bottom = t_knee + (@WINDOW_MV@ + @FAST_MV@)*2u
let t_end = t_bottom + 1.5u
alter @vrsta[pwl] = [ 0 0 1.2u 0 1.205u $&vdd_now 68.9u $&vdd_now 68.905u 0 $&t_release 0 $&t_released $&vdd_now ]
alter @vcell[pwl] = [ @CELL_POINTS@ $&t_now $&pred $&t_top $&top $&t_start $&top $&t_knee $&knee $&t_bottom $&bottom ]
echo "model: window start= $&t_start"
stop when v(flag) > 0.6
stop when time > $&t_end
resume

* finish the decision that toggled
let n = length(time) - 1
let t_stop = time[n] + 1.5u
delete all
stop when time > $&t_stop
resume
wrdata model.dat v(vdd) v(cell) v(vbat) v(flag) v(cap) v(hold) v(rst_afe) v(xafe.latch_h) v(xafe.vbat_sw) v(xafe.vref) v(xafe.tap_a) v(xafe.tap_b) v(xafe.vtap) v(xafe.vtap_cmp) v(xafe.outp) v(xafe.outn)
echo "model: done"
.endc
.end
