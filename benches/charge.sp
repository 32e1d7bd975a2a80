* charge: cell charge from the strobe to 20 us after busy falls, settle 64
.include $ROOT/circuits/kosdip_afe.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/benches/include/one_sample.spice
.control
save v(vdd) v(strobe) v(busy) i(vcell)
tran 20n 110u uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata charge.dat v(vdd) v(strobe) v(busy) i(vcell)
.endc
.end
