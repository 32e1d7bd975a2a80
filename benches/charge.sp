* charge: cell charge from the strobe to 20 us after busy falls, settle 64
.include $ROOT/circuits/kosdip_afe.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/benches/include/one_sample.spice
* the sequencer's XSPICE parts lower every device's truncation tolerance to 1; xtrtol 7 gives the
* analog devices ngspice's default back, about 30% fewer time points (doc/notes/sim-xtrtol.md)
.options xtrtol=7
.control
save v(vdd) v(strobe) v(busy) i(vcell)
tran 20n 110u uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata charge.dat v(vdd) v(strobe) v(busy) i(vcell)
.endc
.end
