* sleep: cell current between samples (rows sleep, sleep_100pa). One sample at {vbat}, then
* asleep; the mean cell current from 200 to 300 us after on falls, checked against 300 to
* 400 us (it must agree within 10%, or the bench stops: design review DR-5). gmin is set to
* 1e-15 S so that the simulator's own conductances add well under 1 pA.
* Prints ibat_na and ibat_late_na.
.include $ROOT/circuits/kosdip_afe.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/benches/include/one_sample.spice
.option gmin=1e-15
.control
save v(vdd) v(on) i(vcell)
tran 50n 500u uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata sleep.dat v(vdd) v(on) i(vcell)
.endc
.end
