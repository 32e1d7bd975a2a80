.subckt divider vbat vss on_hb sel_h sel_hb vtap tap_a tap_b
* header
XMH s336 on_hb vbat vbat sg13_hv_pmos w=10u l=0.5u ng=2 ; ron 0.05% of the string at 1.45 V ss 0 C; w sets the off leakage

* string of 336 rhigh units (w 2.5u l 12u): tap A at 105, tap B at 100 units from vss
* each element is a series run of units, 0.118u longer a swallowed joint so R and TC are the units'
XR_m1 s336 s326 vss rhigh w=2.5u l=121.062u ; 10 units an element
XR_m2 s326 s316 vss rhigh w=2.5u l=121.062u
XR_m3 s316 s306 vss rhigh w=2.5u l=121.062u
XR_m4 s306 s296 vss rhigh w=2.5u l=121.062u
XR_m5 s296 s286 vss rhigh w=2.5u l=121.062u
XR_m6 s286 s276 vss rhigh w=2.5u l=121.062u
XR_m7 s276 s266 vss rhigh w=2.5u l=121.062u
XR_m8 s266 s256 vss rhigh w=2.5u l=121.062u
XR_m9 s256 s246 vss rhigh w=2.5u l=121.062u
XR_m10 s246 s236 vss rhigh w=2.5u l=121.062u
XR_m11 s236 s226 vss rhigh w=2.5u l=121.062u
XR_m12 s226 s216 vss rhigh w=2.5u l=121.062u
XR_m13 s216 s206 vss rhigh w=2.5u l=121.062u
XR_m14 s206 s196 vss rhigh w=2.5u l=121.062u
XR_m15 s196 s186 vss rhigh w=2.5u l=121.062u
XR_m16 s186 s176 vss rhigh w=2.5u l=121.062u
XR_m17 s176 s166 vss rhigh w=2.5u l=121.062u
XR_m18 s166 s156 vss rhigh w=2.5u l=121.062u
XR_m19 s156 s146 vss rhigh w=2.5u l=121.062u
XR_m20 s146 s136 vss rhigh w=2.5u l=121.062u
XR_m21 s136 s126 vss rhigh w=2.5u l=121.062u
XR_m22 s126 s116 vss rhigh w=2.5u l=121.062u
XR_m23 s116 tap_a vss rhigh w=2.5u l=133.180u ; 11 units
XR_m24 tap_a tap_b vss rhigh w=2.5u l=60.472u ; 5 units
XR_m25 tap_b s90 vss rhigh w=2.5u l=121.062u
XR_m26 s90 s80 vss rhigh w=2.5u l=121.062u
XR_m27 s80 s70 vss rhigh w=2.5u l=121.062u
XR_m28 s70 s60 vss rhigh w=2.5u l=121.062u
XR_m29 s60 s50 vss rhigh w=2.5u l=121.062u
XR_m30 s50 s40 vss rhigh w=2.5u l=121.062u
XR_m31 s40 s30 vss rhigh w=2.5u l=121.062u
XR_m32 s30 s20 vss rhigh w=2.5u l=121.062u
XR_m33 s20 s10 vss rhigh w=2.5u l=121.062u
XR_m34 s10 vss vss rhigh w=2.5u l=121.062u

* tap select and off clamp
XSA vtap sel_hb tap_a vss sg13_hv_nmos w=2u l=0.5u ; no dc current, short l for ron at 1.45 V
XSB vtap sel_h tap_b vss sg13_hv_nmos w=2u l=0.5u
XPD vtap on_hb vss vss sg13_hv_nmos w=1u l=1u ; small, so its leakage is nothing at the tap
.ends
