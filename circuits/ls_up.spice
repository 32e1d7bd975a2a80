.subckt ls_up vdd vsup vss in out_h out_hb

* 1.2 V input inverters
XI1P in_b  in   vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; drives two hv gates
XI1N in_b  in   vss vss sg13_lv_nmos w=0.3u l=0.13u ; balanced edges at 1.08 V
XI2P in_bb in_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; as XI1P, drives the x-side pair
XI2N in_bb in_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* stacked pull-downs
XNX1 x  in_bb nx  vss sg13_hv_nmos w=4u l=0.5u ; w/l 4 at 1.08 V beats the latch pmos at 2.8 V
XNX2 nx in_bb vss vss sg13_hv_nmos w=4u l=0.5u ; stacked for sleep leakage
XNY1 y  in_b  ny  vss sg13_hv_nmos w=4u l=0.5u
XNY2 ny in_b  vss vss sg13_hv_nmos w=4u l=0.5u

* cross-coupled latch
XPX x y vsup vsup sg13_hv_pmos w=0.5u l=5u ; w/l 0.1 so the pull-downs win, still restores 20 fF in 100 ns at 1.45 V ss
XPY y x vsup vsup sg13_hv_pmos w=0.5u l=5u

* keepers
* hold y low while vdd is absent, or a cell that comes first leaves y floating near 1 V and the
* out_hb buffer conducts; weak and stacked, so they never fight a pull-down
XKX1 x  y  kx  vss sg13_hv_nmos w=0.3u l=2u ; w/l 0.15 and stacked, so it leaks little in sleep
XKX2 kx y  vss vss sg13_hv_nmos w=0.3u l=2u
XKY1 y  x  ky  vss sg13_hv_nmos w=0.3u l=2u
XKY2 ky x  vss vss sg13_hv_nmos w=0.3u l=2u

* power-up skew
* a cell that rises before vdd couples x up and holds y down, so out_h wakes at 0
XCX x vsup cap_cmim w=3u l=3u ; 14 fF against about 5 fF of latch node
XCY y vss  cap_cmim w=3u l=3u

* output buffers, about 1 pF of header gate
XBHP  out_h  x vsup vsup sg13_hv_pmos w=2u l=1u ; off in sleep, l 1u for leakage
XBHN1 out_h  x nbh  vss  sg13_hv_nmos w=2u l=0.5u ; on in sleep, holds on_h at 0
XBHN2 nbh    x vss  vss  sg13_hv_nmos w=2u l=0.5u
XBBP  out_hb y vsup vsup sg13_hv_pmos w=2u l=0.5u ; on in sleep, holds on_hb at vsup
XBBN1 out_hb y nbb  vss  sg13_hv_nmos w=2u l=1u ; off in sleep, stacked and long
XBBN2 nbb    y vss  vss  sg13_hv_nmos w=2u l=1u

* output hold-down
* holds out_h at 0 from the 1.2 V side while in is low. While vsup rises, x lags it by up to
* 0.4 V and the x-gated stack stays off, so the comparator's reset pmos gates lift latch_h to 0.3 V
XHOLD out_h in_b vss vss sg13_hv_nmos w=0.5u l=2u ; w/l 0.25 keeps latch_h under 30 mV at wake, and XBHP overrides it while x rises
.ends ls_up
