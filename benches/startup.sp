* startup: both references from every node discharged, one 256-cycle sample
* iref is the drain current of the unit diode that every consumer copies
.include $ROOT/circuits/kosdip_afe.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/benches/include/one_sample.spice
* the sequencer's XSPICE parts lower every device's truncation tolerance to 1; xtrtol 7 gives the
* analog devices ngspice's default back, about 30% fewer time points (doc/notes/sim-xtrtol.md)
.options xtrtol=7
.param s6=0
.control
save v(vdd) v(strobe) v(latch) v(xafe.vref) v(xafe.xbg.na) v(xafe.xbg.nq2) @n.xafe.xib.xp0.nsg13_hv_pmos[ids]
* a 100 ns largest step: 45% fewer points than 20 ns, both settling times within 10 ns at tt
tran 100n 275u uic
let iref = @n.xafe.xib.xp0.nsg13_hv_pmos[ids]
let vce_q1 = v(xafe.xbg.na)
let vce_q2 = v(xafe.xbg.nq2)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata startup.dat v(vdd) v(strobe) v(latch) iref v(xafe.vref) vce_q1 vce_q2
.endc
.end
