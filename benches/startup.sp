* startup: both references from every node discharged (rows startup_iref, startup_vref,
* npn_vce; design review DR-4; second plan review, case 1). One cold sample at {vbat} with
* settle = 0 (256 cycles), so that the references run long enough for their final values,
* taken just before latch rises, to be final; ibias starts cold in the same run.
*   iref: the drain current of ibias's own unit diode (the device that every consumer copies)
*   vref: the bandgap's output, loaded by the comparator
*   npn VCE: every npn13G2 is diode-connected, so its VCE is its collector node's voltage
* Prints iref_us and vref_us (from the strobe to within 2% and 1 mV of final), iref_na, vref_v,
* npn_vce_v (largest over the whole sample) and the drifts over the last 50 us.
.include $ROOT/circuits/kosdip_afe.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/benches/include/one_sample.spice
.param s6=0
.control
save v(vdd) v(strobe) v(latch) v(xafe.vref) v(xafe.xbg.na) v(xafe.xbg.nq2) @n.xafe.xib.xp0.nsg13_hv_pmos[ids]
tran 20n 275u uic
let iref = @n.xafe.xib.xp0.nsg13_hv_pmos[ids]
let vce_q1 = v(xafe.xbg.na)
let vce_q2 = v(xafe.xbg.nq2)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata startup.dat v(vdd) v(strobe) v(latch) iref v(xafe.vref) vce_q1 vce_q2
.endc
.end
