* trip: falling and rising trips at the cell, with the monitor held on
.include $ROOT/circuits/kosdip_afe.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/benches/include/hold_windows.spice
.end
