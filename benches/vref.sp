* vref: the bandgap and tap A in place just before the latch edge of a cold sample
.include $ROOT/circuits/kosdip_afe.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/benches/include/one_sample.spice
.control
save v(vdd) v(latch) v(vbat) v(xafe.vref) v(xafe.tap_a)
tran 20n 80u uic

* read 100 ns before latch rises, and 10 us earlier for the drift
let t_lat = -1
meas tran t_lat when v(latch)=0.6 rise=1
if t_lat < 70u
  echo "vref: no latch edge between 70 and 80 us; no figure"
  quit 1
end
let t_read = t_lat - 0.1u
let t_early = t_lat - 10.1u
meas tran vref_v find v(xafe.vref) at=$&t_read
meas tran vref_early find v(xafe.vref) at=$&t_early
meas tran tap_v find v(xafe.tap_a) at=$&t_read
meas tran vbat_v find v(vbat) at=$&t_read

if vref_v < 0.3 or vbat_v < 1.3
  echo "vref: the reference or the cell is not up at the latch edge; no figure"
  quit 1
end
let ka = tap_v/vbat_v
let trip_v = vref_v/ka
let vref_drift_uv = 1e6*abs(vref_v - vref_early)
let latch_us = 1e6*t_lat
print vref_v ka trip_v vref_drift_uv latch_us
.endc
.end
