.subckt divider vbat vss on_hb sel_h sel_hb t4 t3 t2 t1 t0 vtap tap_a tap_b
* header
XMH s496 on_hb vbat vbat sg13_hv_pmos w=10u l=0.5u ng=2 ; ron 0.03% of the string at 1.45 V ss 0 C; w sets the off leakage

* string of 496 rhigh units (w 2.5u l 12u) at the default code: tap A at 155, tap B at 148 units from vss
* each element is a series run of units, 0.118u longer a swallowed joint so R and TC are the units'
XR_m1 s496 s485 vss rhigh w=2.5u l=133.180u ; 11 units
XR_m2 s485 s475 vss rhigh w=2.5u l=121.062u ; 10 units an element
XR_m3 s475 s465 vss rhigh w=2.5u l=121.062u
XR_m4 s465 s455 vss rhigh w=2.5u l=121.062u
XR_m5 s455 s445 vss rhigh w=2.5u l=121.062u
XR_m6 s445 s435 vss rhigh w=2.5u l=121.062u
XR_m7 s435 s425 vss rhigh w=2.5u l=121.062u
XR_m8 s425 s415 vss rhigh w=2.5u l=121.062u
XR_m9 s415 s405 vss rhigh w=2.5u l=121.062u
XR_m10 s405 s395 vss rhigh w=2.5u l=121.062u
XR_m11 s395 s385 vss rhigh w=2.5u l=121.062u
XR_m12 s385 s375 vss rhigh w=2.5u l=121.062u
XR_m13 s375 s365 vss rhigh w=2.5u l=121.062u
XR_m14 s365 s355 vss rhigh w=2.5u l=121.062u
XR_m15 s355 s345 vss rhigh w=2.5u l=121.062u
XR_m16 s345 s335 vss rhigh w=2.5u l=121.062u
XR_m17 s335 s325 vss rhigh w=2.5u l=121.062u
XR_m18 s325 s315 vss rhigh w=2.5u l=121.062u
XR_m19 s315 s305 vss rhigh w=2.5u l=121.062u
XR_m20 s305 s295 vss rhigh w=2.5u l=121.062u
XR_m21 s295 s285 vss rhigh w=2.5u l=121.062u
XR_m22 s285 s275 vss rhigh w=2.5u l=121.062u
XR_m23 s275 s265 vss rhigh w=2.5u l=121.062u
XR_m24 s265 s255 vss rhigh w=2.5u l=121.062u
XR_m25 s255 s245 vss rhigh w=2.5u l=121.062u
XR_m26 s245 s235 vss rhigh w=2.5u l=121.062u
XR_m27 s235 s225 vss rhigh w=2.5u l=121.062u
XR_m28 s225 s215 vss rhigh w=2.5u l=121.062u
XR_m29 s215 s205 vss rhigh w=2.5u l=121.062u
XR_m30 s205 s195 vss rhigh w=2.5u l=121.062u
XR_m31 s195 s185 vss rhigh w=2.5u l=121.062u
XR_m32 s185 s175 vss rhigh w=2.5u l=121.062u
XR_m33 s175 s165 vss rhigh w=2.5u l=121.062u
XR_m34 s165 tap_a vss rhigh w=2.5u l=121.062u
XR_m35 tap_a tap_b vss rhigh w=2.5u l=84.708u ; 7 units
XR_m36 tap_b s145 vss rhigh w=2.5u l=36.236u ; 3 units
XR_m37 s145 s135 vss rhigh w=2.5u l=121.062u
XR_m38 s135 s125 vss rhigh w=2.5u l=121.062u
XR_m39 s125 s115 vss rhigh w=2.5u l=121.062u
XR_m40 s115 s105 vss rhigh w=2.5u l=121.062u
XR_m41 s105 s95 vss rhigh w=2.5u l=121.062u
XR_m42 s95 s85 vss rhigh w=2.5u l=121.062u
XR_m43 s85 s75 vss rhigh w=2.5u l=121.062u
XR_m44 s75 s65 vss rhigh w=2.5u l=121.062u
XR_m45 s65 s55 vss rhigh w=2.5u l=121.062u
XR_m46 s55 s45 vss rhigh w=2.5u l=121.062u
XR_m47 s45 s35 vss rhigh w=2.5u l=121.062u
XR_m48 s35 s25 vss rhigh w=2.5u l=121.062u
XR_m49 s25 tr0 vss rhigh w=2.5u l=121.062u

* trim groups, binary weighted, at the string's foot
* a switch that is on shorts its group, so code 31 gives the highest trip; the gates take the
* 1.2 V trim word, t4 inverted, so the all-zero word is code 16 (the untrimmed design)
XR_t0 tr0 tr1 vss rhigh w=2.5u l=12.000u ; 1 unit, a step of 0.45% of the trip at code 16
XR_t1 tr1 tr2 vss rhigh w=2.5u l=24.118u ; 2 units
XR_t2 tr2 tr3 vss rhigh w=2.5u l=48.354u ; 4 units
XR_t3 tr3 tr4 vss rhigh w=2.5u l=96.826u ; 8 units
XR_t4 tr4 vss vss rhigh w=2.5u l=193.770u ; 16 units
XT0 tr0 t0 tr1 vss sg13_hv_nmos w=48u l=0.45u ng=4 ; gate at 1.08 V, source under 0.2 V: drop under 2% of a unit's at ss 0 C (trim_switch_ron)
XT1 tr1 t1 tr2 vss sg13_hv_nmos w=48u l=0.45u ng=4 ; as XT0, one size so each step sees the same ron
XT2 tr2 t2 tr3 vss sg13_hv_nmos w=48u l=0.45u ng=4 ; as XT0, one size so each step sees the same ron
XT3 tr3 t3 tr4 vss sg13_hv_nmos w=48u l=0.45u ng=4 ; as XT0, one size so each step sees the same ron
XT4 tr4 t4 vss vss sg13_hv_nmos w=48u l=0.45u ng=4 ; as XT0, source at vss

* tap select and off clamp
XSA vtap sel_hb tap_a vss sg13_hv_nmos w=2u l=0.5u ; no dc current, short l for ron at 1.45 V
XSB vtap sel_h tap_b vss sg13_hv_nmos w=2u l=0.5u
XPD vtap on_hb vss vss sg13_hv_nmos w=1u l=1u ; small, so its leakage is nothing at the tap
.ends
