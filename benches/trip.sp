* trip: falling and rising trips at the cell and the hysteresis, with the monitor held on
* (rows trip_fall, trip_fall_50mv, hysteresis). Prints fall_v, rise_v, hyst_mv, and
* first_decision_us (design review DR-2: hold's first decision comes after the settle count).
.include $ROOT/circuits/kosdip_afe.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/benches/include/hold_search.spice
.end
