* vswitch: master header making the switched rail vbat_sw from the raw cell.
* Ports: vbat vss on_h on_hb vbat_sw.  Domain: raw vbat (sg13_hv MOS only); on_h, on_hb raw-vbat logic.
* On (on_hb = 0): two stacked PMOS connect vbat_sw to vbat for ibias, bandgap, comparator and the
* sel and latch shifters (about 2.5 uA; sized for 3 uA).  Off (on_hb = vbat): the stack is off and
* the NMOS holds vbat_sw at vss.  on_h is not used inside; the port follows the shared port list.
* Figures, schematic (scratch runs ibias/vsw_CORNER.sp: cell through 100 ohm, on_h/on_hb from a
* 2 kohm source on raw vbat with 20 ns edges, rail load 2 pF + 483 kohm, gmin 1e-15):
*   drop at 3 uA, 1.45 V, ss, 0 C: 23 mV (limit 40 mV); tt 19 mV at 4.5 uA
*   rail within 1% of final 145 ns after on_hb falls at slow_cold, 71 ns tt, 56 ns fast_hot (limit 1 us)
*   rail below 50 mV 0.84 us after on_hb rises at slow_cold (0.48 us tt, 0.41 us fast_hot)
*   sleep at 2.8 V, ff, 70 C, transient, vbat_sw held by XN1: 20.6 pA from vbat (mean over
*   270 to 470 us after off and 470 to 670 us agree to 0.01%), under 1 fA from the on_h/on_hb
*   drivers (design review, DR-5: 100 pA); tt 0.18 pA.
.subckt vswitch vbat vss on_h on_hb vbat_sw
XP1 mid     on_hb vbat vbat sg13_hv_pmos w=8u l=1u ; top of the stack: W/L 8 each gives 23 mV at 3 uA, 1.45 V, ss, 0 C; L 1u (about twice minimum) keeps DIBL out of the off current
XP2 vbat_sw on_hb mid  vbat sg13_hv_pmos w=8u l=1u ; bottom: in sleep mid rises to vbat, so XP1 sees no Vds and only this device's drain junction and channel leak: 20.6 pA at ff, 70 C (DR-5)
XN1 vbat_sw on_hb vss  vss  sg13_hv_nmos w=1u l=10u ; pull-down, on when off: W/L 0.1 empties the 2 pF rail in under 1 us, slowly enough for ibias's pbias clamp to follow; holds the rail at uV against the stack's pA
XCD vbat_sw vss cap_cmim w=50u l=50u ; 3.75 pF (2500 um^2 MIM) local decoupling of the switched rail: the comparator's latch and the shifters draw ns spikes that kicked the rail, and through the core mirror the bandgap's Q1 (which also stopped the simulator: docs/notes/sim-npn-timestep.md); costs 8 pC a sample at 2.2 V and about 0.2 us more of rail rise
.ends vswitch
