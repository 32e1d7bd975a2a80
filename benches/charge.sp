* charge: charge drawn from the cell for one sample at {vbat} (the typical corner's 2.2 V),
* settle = 64, from the strobe to 20 us after busy falls (row charge; design review DR-5).
* Prints per_sample_nc and busy_us.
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
