* trim_dc: drawn bandgap and divider alone, extracted, pbias from a 200 nA bench current into a unit PMOS diode; both trips at every trim code
* cell at 1.60 V through 100 ohm, enables and trim gates through 2 kohm, the gates at the 1.2 V rail
* vref settles for 120 us; then the code counts up from 0 to 31, 20 us a code, and both taps are read at the end of each
* a DC sweep would solve the bandgap's operating point afresh at each code, minutes a run
Vcell cell 0 pwl(0 0 1u 1.6)
Rcell cell vbat 100
Von on_s 0 pwl(0 0 2u 0 2.02u 1.6)
Ron on_s on_h 2k
Voff off_s 0 pwl(0 0 1u 1.6 2u 1.6 2.02u 0)
Roff off_s on_hb 2k
Vsel sel_h 0 0
Vselb selb_s 0 pwl(0 0 1u 1.6)
Rselb selb_s sel_hb 2k
Ipb pbias 0 200n
Xdiode pbias pbias vbat vbat sg13_hv_pmos w=4u l=8u
Xbg vbat 0 on_h on_hb pbias vref ng ng bandgap
Xdiv vbat 0 on_hb sel_h sel_hb t4 t3 t2 t1 t0 vtap tap_a tap_b divider

* trim bits counting up from 120 us, 20 us a code: the string settles with a time constant of
* about 2 us at tt, so 10 us left tap A 9 ppm from its final value
.param tstart = 120u
.param tcode = 20u
Vrail rail 0 {vdd}
Vt0 t0_s 0 pulse(0 {vdd} {tstart + tcode} 10n 10n {tcode - 10n} {2 * tcode})
Vt1 t1_s 0 pulse(0 {vdd} {tstart + 2 * tcode} 10n 10n {2 * tcode - 10n} {4 * tcode})
Vt2 t2_s 0 pulse(0 {vdd} {tstart + 4 * tcode} 10n 10n {4 * tcode - 10n} {8 * tcode})
Vt3 t3_s 0 pulse(0 {vdd} {tstart + 8 * tcode} 10n 10n {8 * tcode - 10n} {16 * tcode})
Vt4 t4_s 0 pulse(0 {vdd} {tstart + 16 * tcode} 10n 10n {16 * tcode - 10n} {32 * tcode})
Rt0 t0_s t0 2k
Rt1 t1_s t1 2k
Rt2 t2_s t2 2k
Rt3 t3_s t3 2k
Rt4 t4_s t4 2k

* KLU factors the extracted core's 7,000 coupling capacitors four times faster than Sparse, which
* spent 40 s of an 89 s run on it; the same figures to the printed digit (tt seed 1;
* doc/notes/sim-klu-core.md)
.options klu
.control
save v(vbat) v(rail) v(vref) v(tap_a) v(tap_b) v(t0) v(t1) v(t2) v(t3) v(t4) v(xdiv.tr0) v(xdiv.tr1) v(xdiv.tr2) v(xdiv.tr3) v(xdiv.tr4)
* a 500 ns largest step gives the figures of a 250 ns one to the digits printed, in 80% of the time
tran 500n 760u uic

* the reference must be up and still at 120 us
meas tran vref_early avg v(vref) from=100u to=110u
meas tran vref_v avg v(vref) from=110u to=120u
if vref_v < 0.3 or vref_v > 0.7 or abs(vref_v - vref_early) > 2e-4
  echo "trim_dc: vref is not up and settled at 120 us; no figure"
  quit 1
end

* each code: gates, cell, vref and taps at the end of its 20 us, and tap A 5 us before, which
* must agree to 1 ppm (the string is settled)
let ka = vector(32)
let kb = vector(32)
let vr = vector(32)
let c = 0
while c < 32
  let tm = 120e-6 + (c + 1) * 20e-6 - 50e-9
  let te = tm - 5e-6
  meas tran a_end find v(tap_a) at=$&tm
  meas tran a_early find v(tap_a) at=$&te
  meas tran b_end find v(tap_b) at=$&tm
  meas tran cell_end find v(vbat) at=$&tm
  meas tran ref_end find v(vref) at=$&tm
  meas tran g0 find v(t0) at=$&tm
  meas tran g1 find v(t1) at=$&tm
  meas tran g2 find v(t2) at=$&tm
  meas tran g3 find v(t3) at=$&tm
  meas tran g4 find v(t4) at=$&tm
  meas tran rail_end find v(rail) at=$&tm
  let gates = (g0 + 2 * g1 + 4 * g2 + 8 * g3 + 16 * g4) / rail_end
  if abs(gates - c) > 0.01 or cell_end < 1.59 or a_end <= b_end or abs(a_end / a_early - 1) > 1e-6
    echo "trim_dc: at code $&c the gates, the cell or the taps are wrong or unsettled; no figure"
    quit 1
  end
  let ka[c] = a_end / cell_end
  let kb[c] = b_end / cell_end
  let vr[c] = ref_end
  let c = c + 1
end
let fall = vr / ka
let rise = vr / kb

* each switch at code 31, where all are on: its drop over that of one unit, which is its
* on-resistance (with its group beside it) as a share of a step's resistance; tap A lies 7 units
* above tap B
let tm = 120e-6 + 32 * 20e-6 - 50e-9
meas tran unit_a find v(tap_a) at=$&tm
meas tran unit_b find v(tap_b) at=$&tm
let unit_v = (unit_a - unit_b) / 7
meas tran n0 find v(xdiv.tr0) at=$&tm
meas tran n1 find v(xdiv.tr1) at=$&tm
meas tran n2 find v(xdiv.tr2) at=$&tm
meas tran n3 find v(xdiv.tr3) at=$&tm
meas tran n4 find v(xdiv.tr4) at=$&tm
let drops = vector(5)
let drops[0] = n0 - n1
let drops[1] = n1 - n2
let drops[2] = n2 - n3
let drops[3] = n3 - n4
let drops[4] = n4
if unit_v <= 0 or minimum(drops) < 0
  echo "trim_dc: the unit's or a switch's drop at code 31 is not positive; no figure"
  quit 1
end
let c = 0
while c < 5
  let ron_pct = 100 * drops[c] / unit_v
  echo "switch_ron_pct = $&ron_pct"
  let c = c + 1
end

* every step of both trips, then the range from code 16 and the hysteresis at every code
let c = 0
while c < 31
  let step_fall = 100 * (fall[c + 1] / fall[c] - 1)
  let step_rise = 100 * (rise[c + 1] / rise[c] - 1)
  echo "step_pct = $&step_fall"
  echo "step_pct = $&step_rise"
  let c = c + 1
end
let range_low_pct = 100 * (1 - fall[0] / fall[16])
let range_high_pct = 100 * (fall[31] / fall[16] - 1)
echo "range_low_pct = $&range_low_pct"
echo "range_high_pct = $&range_high_pct"
let c = 0
while c < 32
  let hyst_mv = 1000 * (rise[c] - fall[c])
  echo "hyst_mv = $&hyst_mv"
  let c = c + 1
end
.endc
.end
