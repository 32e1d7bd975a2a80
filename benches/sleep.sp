* sleep: cell current between samples, from 200 us after on falls
.include $ROOT/circuits/kosdip_afe.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/benches/include/one_sample.spice
* the sequencer's XSPICE parts lower every device's truncation tolerance to 1; xtrtol 7 gives the
* analog devices ngspice's default back, about 30% fewer time points (doc/notes/sim-xtrtol.md)
.options xtrtol=7
* gmin low enough that the simulator's own conductances add well under 1 pA
.option gmin=1e-15
.control
save v(vdd) v(on) i(vcell)
* a 250 ns largest step: 30% fewer points than 50 ns, the same current to 4 digits at fast_hot
tran 250n 500u uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata sleep.dat v(vdd) v(on) i(vcell)
.endc
.end
