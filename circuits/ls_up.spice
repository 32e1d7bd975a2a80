* ls_up: cross-coupled level shifter from the 1.2 V logic rail to vsup (vbat or vbat_sw).
* Ports: vdd vsup vss in out_h out_hb.  Domains: vdd (two lv inverters), vsup (sg13_hv).
* Three copies in kosdip: on (vsup = vbat, always powered), sel and latch (vsup = vbat_sw).
* Topology: lv inverters make in_b and in_bb; two stacked long-L sg13_hv NMOS pairs pull the
* cross-coupled sg13_hv PMOS latch (x, y) down; x and y are each buffered by an sg13_hv inverter
* so that the weak latch never drives the header gates itself (architecture, Leaf blocks;
* design review DR-6: the latch PMOS are weak and long so that a pull-down with only
* vdd = 1.08 V on its gate still wins at vsup = 2.8 V).
* Sleep (in = 0): y low, x high; the off devices on vsup are the x pull-down stack, the out_h
* buffer's PMOS and the out_hb buffer's NMOS stack, each stacked or long-L for leakage
* (design review DR-5). No static current in either state.
* vbat before vdd (design review DR-10): in_b = in_bb = 0 leave the latch to itself; the
* skew capacitors (x to vsup, y to vss) make the latch wake with y low, so out_h = 0.
.subckt ls_up vdd vsup vss in out_h out_hb
* 1.2 V input inverters (lv: only on vdd)
XI1P in_b  in   vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; minimum-ish: drives two HV gates (about 4 fF)
XI1N in_b  in   vss vss sg13_lv_nmos w=0.3u l=0.13u  ; half the PMOS width: balanced edges at 1.08 V
XI2P in_bb in_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; as XI1P: drives the x-side pull-down pair
XI2N in_bb in_b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as XI1N
* pull-downs: two stacked sg13_hv NMOS a side; W/L = 4 with 1.08 V on the gate beats the
* latch PMOS (W/L = 0.1) at vsup = 2.8 V; the stack cuts off-state leakage (DR-5)
XNX1 x  in_bb nx  vss sg13_hv_nmos w=4u l=0.5u   ; in = 1 pulls x low
XNX2 nx in_bb vss vss sg13_hv_nmos w=4u l=0.5u   ; stacked: leakage with x at vsup in sleep
XNY1 y  in_b  ny  vss sg13_hv_nmos w=4u l=0.5u   ; in = 0 pulls y low (the sleep state)
XNY2 ny in_b  vss vss sg13_hv_nmos w=4u l=0.5u   ; stacked as XNX2 (on in sleep: holds y low)
* cross-coupled latch PMOS: weak (W/L = 0.1) so the pull-downs win (DR-6); still restores a
* 20 fF node in under 100 ns at 1.45 V, ss, 0 C
XPX x y vsup vsup sg13_hv_pmos w=0.5u l=5u      ; W/L 0.1: current-limited pull-up
XPY y x vsup vsup sg13_hv_pmos w=0.5u l=5u      ; as XPX
* power-up skew: vsup rising before vdd couples x up and holds y down, so out_h wakes at 0
XCX x vsup cap_cmim w=3u l=3u                     ; 14 fF against about 5 fF of latch node
XCY y vss  cap_cmim w=3u l=3u                     ; 14 fF: holds y at vss as vsup rises
* output buffers: out_h = not x, out_hb = not y; sized to move about 1 pF of header gate in
* well under 1 us; the off device of each in sleep is stacked or long
XBHP out_h  x vsup vsup sg13_hv_pmos w=2u l=1u    ; off in sleep (x high): long-ish for leakage
XBHN1 out_h x nbh  vss  sg13_hv_nmos w=2u l=0.5u  ; on in sleep: holds on_h at 0
XBHN2 nbh  x  vss  vss  sg13_hv_nmos w=2u l=0.5u  ; stacked with XBHN1
XBBP out_hb y vsup vsup sg13_hv_pmos w=2u l=0.5u  ; on in sleep: holds on_hb at vsup
XBBN1 out_hb y nbb vss  sg13_hv_nmos w=2u l=1u    ; off in sleep (y low): stacked, long
XBBN2 nbb  y  vss  vss  sg13_hv_nmos w=2u l=1u    ; stacked with XBBN1: off in sleep with vsup across the pair
.ends ls_up
