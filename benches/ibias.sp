* ibias: the current reference alone from every node discharged, on at 1 us, and the three pbias
* units of the bandgap and the comparator as its load
* the switched rail rises in 0.2 us, as vswitch gives it at slow_cold (10 to 90% in 0.21 us in the
* startup bench); on a rail of 1 us the start-up lets go early and the current, after falling to
* 3 nA, takes 33 us at slow_cold (doc/notes/ibias-startup-rail.md)
Vsw vbat_sw 0 pwl(0 0 1u 0 1.2u {vbat})
Von on_h 0 pwl(0 0 1u 0 1.1u {vbat})
Voff on_hb 0 pwl(0 {vbat} 1u {vbat} 1.1u 0)
Xib vbat_sw 0 on_h on_hb pbias ibias
* the units' drains at half the rail, near the tails they feed; their own rail keeps vbat_sw's
* current the reference's alone
Vunits units 0 pwl(0 0 1u 0 1.2u {vbat})
Edrain drain 0 units 0 0.5
XU1 drain pbias units units sg13_hv_pmos w=4u l=8u
XU2 drain pbias units units sg13_hv_pmos w=4u l=8u
XU3 drain pbias units units sg13_hv_pmos w=4u l=8u
.control
save v(on_h) v(pbias) i(vsw) i(edrain)
tran 50n 100u uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ibias.dat v(on_h) v(pbias) i(vsw) i(edrain)
.endc
.end
