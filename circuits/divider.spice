* divider: gated rhigh battery divider with two taps (hysteresis), behind its own PMOS header on raw vbat.
* Ports: vbat vss on_hb sel_h sel_hb vtap.  Domain: raw vbat (header, gate on_hb); tap switches gated at vbat_sw level.
* String: 336 rhigh units, each w=2.5u l=12u (30 um^2, about 6.8 kohm typical): 2.3 Mohm, 10080 um^2 of rhigh.
* Taps, counted in units from vss: tap B at 100 (kB = 100/336 = 0.29762), tap A at 105 (kA = 105/336 = 0.31250).
*   One unit moves a ratio by 1/336 = 0.002976 (0.95% of kA, about 15 mV of falling trip at the cell).
*   To move a tap: change the source node of its switch (XSA: s105, XSB: s100) to sK, K units from vss;
*   the string's total stays 336, so the other tap is unchanged.  kA = vref/1.60, kB = vref/1.68.
*   With vref = 0.500 V: 105 and 100 are exact (1.68/1.60 = 21/20, 336 = 16 x 21).
* All units are one size, so the layout can interleave the three segments (below B, B to A, above A) with end dummies.
* Netlist elements: each series run of units between tap nodes is one rhigh element here (10 or 11 units, the
*   5 units between the taps as one), as long as its units plus 0.118 um a swallowed joint (a joint is two
*   contact ends of 80e-6/w ohm each in the kit's model, 0.059 um of body each), so its resistance and TC are
*   its units'; mismatch is drawn on the element's whole area. 336 units as 336 elements made the whole-circuit
*   benches four times slower (docs/notes/sim-resistor-units.md). Node sK is K units from vss, as before.
*   The figures below were measured on the 336-element netlist.
* sel_h = 0 selects tap A (falling trip 1.60 V); sel_h = 1 (stored flag) selects tap B (rising trip 1.68 V).
* Off (on_hb = vbat): header off, string pulls every tap to vss, vtap pulled to vss by an NMOS (gate on_hb).
* Wiring: vtap to the comparator's inp (its input is about 90 fF at tt); sel_h / sel_hb from the sel shifter on vbat_sw.
* Figures (schematic; scratch runs in the comparator folder, decks div_*.sp):
*   tt, 27 C (div_tt_2.2, div_tt_1.6): string 2.29 Mohm; 0.961 uA from vbat at 2.2 V (0.699 uA at 1.6 V).
*   Ratios vtap/vbat with the header (sel_h = 0: kA; sel_h = 1: kB); string alone 0.312499 / 0.297618:
*     tt 2.2 V: kA 0.312389, kB 0.297513 (header 0.035%); tt 1.6 V: 0.312342, 0.297469 (header 0.050%)
*     slow_cold 1.45 V: 0.312349, 0.297476 (header 0.048%, limit 0.1%); 1.6 V: 0.312370, 0.297495 (0.041%)
*     fast_hot 2.8 V: 0.312376, 0.297501 (header 0.039%); 1.6 V: 0.312279, 0.297409 (0.070%)
*   Mismatch, tt, seeds 1 to 15 (divmm_s*): sigma(kA)/kA 0.090%, sigma(kB)/kB 0.079% (string alone).
*   vtap within 0.1 mV 5 us after on (0.2 pF + 50 fF load): 0.003 mV tt, 0.043 mV slow_cold 1.45 V, 0 fast_hot.
*   Sleep (on_hb = vbat), fast_hot 2.8 V 70 C, transient, mean i(vbat) 133 to 233 us after off, gmin 1e-15:
*     54.5 pA (div_fast_hot_2.8; the same over the last 50 us), mostly the header's drain junction; the kit's
*     MOS model has no n-well-to-substrate diode, so the header's well adds its own leakage in silicon.
*     tt 2.2 V: 0.42 pA; slow_cold 1.45 V: 0.009 pA.  Off: vtap at 1.8e-11 V, taps at vss through the string.
.subckt divider vbat vss on_hb sel_h sel_hb vtap
XMH  s336 on_hb vbat vbat sg13_hv_pmos w=10u l=0.5u ng=2 ; header: Ron 1.46 kohm at 1.45 V ss 0 C (0.05% of the string, limit 0.1%); W sets the off leakage (about 3 pA/um of W at ff 70 C, junction-dominated, L barely matters), 2 fingers share the drain
XR_m1 s336 s326 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m2 s326 s316 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m3 s316 s306 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m4 s306 s296 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m5 s296 s286 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m6 s286 s276 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m7 s276 s266 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m8 s266 s256 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m9 s256 s246 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m10 s246 s236 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m11 s236 s226 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m12 s226 s216 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m13 s216 s206 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m14 s206 s196 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m15 s196 s186 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m16 s186 s176 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m17 s176 s166 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m18 s166 s156 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m19 s156 s146 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m20 s146 s136 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m21 s136 s126 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m22 s126 s116 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m23 s116 s105 vss rhigh w=2.5u l=133.180u ; 11 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m24 s105 s100 vss rhigh w=2.5u l=60.472u ; 5 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m25 s100 s90 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m26 s90 s80 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m27 s80 s70 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m28 s70 s60 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m29 s60 s50 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m30 s50 s40 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m31 s40 s30 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m32 s30 s20 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m33 s20 s10 vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XR_m34 s10 vss vss rhigh w=2.5u l=121.062u ; 10 units (2.5 um x 12 um) of 336 in XR, merged for simulation
XSA  vtap sel_hb s105 vss sg13_hv_nmos w=2u l=0.5u ; tap A switch (sel_h = 0): carries no DC current, only charges vtap's 0.25 pF; short L for Ron at 1.45 V ss 0 C
XSB  vtap sel_h  s100 vss sg13_hv_nmos w=2u l=0.5u ; tap B switch (sel_h = 1): same as tap A
XPD  vtap on_hb vss vss sg13_hv_nmos w=1u l=1u ; off: pulls vtap to vss (raw-vbat gate on an NMOS is safe); small so its on-state leakage is negligible at the tap
.ends
