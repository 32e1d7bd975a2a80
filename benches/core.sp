* core: drawn bandgap and divider alone, extracted, pbias from a 200 nA bench current into a unit PMOS diode; trip_v = vref/kA
* cell at 1.60 V through 100 ohm, enables through 2 kohm with 20 ns edges, tap A selected, trim at code 16 (t4 at the 1.2 V rail)
Vcell cell 0 pwl(0 0 1u 1.6)
Rcell cell vbat 100
Von on_s 0 pwl(0 0 2u 0 2.02u 1.6)
Ron on_s on_h 2k
Voff off_s 0 pwl(0 0 1u 1.6 2u 1.6 2.02u 0)
Roff off_s on_hb 2k
Vsel sel_h 0 0
Vselb selb_s 0 pwl(0 0 1u 1.6)
Rselb selb_s sel_hb 2k
Vt4 t4 0 {vdd}
Ipb pbias 0 200n
Xdiode pbias pbias vbat vbat sg13_hv_pmos w=4u l=8u
Xbg vbat 0 on_h on_hb pbias vref ng ng bandgap
Xdiv vbat 0 on_hb sel_h sel_hb t4 0 0 0 0 vtap tap_a tap_b divider
* KLU factors the extracted core's 7,000 coupling capacitors in a tenth of Sparse's time: half
* the run at the same figures to ten digits (slow_cold seed 2; doc/notes/sim-klu-core.md)
.options klu
.control
save v(vbat) v(vref) v(tap_a) v(tap_b)
* a 250 ns largest step gives the figures of a 50 ns one to ten digits, in half the time
tran 250n 120u uic
meas tran vref_early avg v(vref) from=100u to=110u
meas tran vref_v avg v(vref) from=110u to=120u
meas tran vbat_v avg v(vbat) from=110u to=120u
meas tran tap_a_v avg v(tap_a) from=110u to=120u
meas tran tap_b_v avg v(tap_b) from=110u to=120u
if vref_v < 0.3 or vref_v > 0.7 or vbat_v < 1.5 or tap_a_v < 0.2 or tap_b_v > tap_a_v
  echo "core: the bandgap or the divider is not up at 110 us; no figure"
  quit 1
end
if abs(vref_v - vref_early) > 2e-4
  echo "core: vref still moves by more than 0.2 mV over the last 20 us; no figure"
  quit 1
end
let ka = tap_a_v / vbat_v
let kb = tap_b_v / vbat_v
let trip_v = vref_v / ka
print vref_v ka kb trip_v
.endc
.end
