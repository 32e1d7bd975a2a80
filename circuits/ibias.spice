* after H. J. Oguey and D. Aebischer, CMOS Current Reference Without Resistance, JSSC 32(7)
.subckt ibias vbat_sw vss on_h on_hb pbias

* pmos mirror, l 8u as the consumers' unit
XP0 pbias pbias vbat_sw vbat_sw sg13_hv_pmos w=4u l=8u ; the unit source: consumers copy it one for one
XPG g     pbias vbat_sw vbat_sw sg13_hv_pmos w=4u l=8u ; full unit into the self-cascode for gm on the slow node
XPH h     pbias vbat_sw vbat_sw sg13_hv_pmos w=2u l=8u ; half unit into M3, block at 2.5 x I0

* self-cascode: M1 in conduction plays the resistor
XM2  g g x   vss sg13_hv_nmos w=1u l=14u ; w/l 1/14 sets I0 near 200 nA at tt
XM1a x g vss vss sg13_hv_nmos w=1u l=14u ; S1/S2 = 3 as a unit count
XM1b x g vss vss sg13_hv_nmos w=1u l=14u
XM1c x g vss vss sg13_hv_nmos w=1u l=14u

* weak-inversion pair, vx = UT ln 8
XM3  h h vss vss sg13_hv_nmos w=6u l=3u ; inversion coefficient about 0.2
XM4a c h x vss sg13_hv_nmos w=6u l=3u ; 16 repeated units for the ratio; l 3u for dibl
XM4b c h x vss sg13_hv_nmos w=6u l=3u
XM4c c h x vss sg13_hv_nmos w=6u l=3u
XM4d c h x vss sg13_hv_nmos w=6u l=3u
XM4e c h x vss sg13_hv_nmos w=6u l=3u
XM4f c h x vss sg13_hv_nmos w=6u l=3u
XM4g c h x vss sg13_hv_nmos w=6u l=3u
XM4h c h x vss sg13_hv_nmos w=6u l=3u
XM4i c h x vss sg13_hv_nmos w=6u l=3u
XM4j c h x vss sg13_hv_nmos w=6u l=3u
XM4k c h x vss sg13_hv_nmos w=6u l=3u
XM4l c h x vss sg13_hv_nmos w=6u l=3u
XM4m c h x vss sg13_hv_nmos w=6u l=3u
XM4n c h x vss sg13_hv_nmos w=6u l=3u
XM4o c h x vss sg13_hv_nmos w=6u l=3u
XM4p c h x vss sg13_hv_nmos w=6u l=3u
XMC pbias g c vss sg13_hv_nmos w=4u l=2u ; cascode holds M4's drain, line sensitivity 0.5%/V instead of 10%/V

* start-up
* k = 0 injects; a half-unit copy of the reference current sets k, and nothing flows once set
XPS k  pbias vbat_sw vbat_sw sg13_hv_pmos w=2u l=8u ; sensor, half unit
XPK kb k vbat_sw vbat_sw sg13_hv_pmos w=1u l=1u ; minimum logic inverter, rail to rail so no static current
XNK kb k vss vss sg13_hv_nmos w=1u l=1u
XNI pbias kb vss vss sg13_hv_nmos w=1u l=2u ; l 2u limits the kick to about 12 uA at ff 2.8 V
XCK vss k vss vss sg13_hv_nmos w=6u l=6u ; about 0.1 pF holds k low while the rail rises

* off clamps
* XPC ties pbias to the falling rail, so the consumers' gates end at 0 and are not kicked below
* vss; the diode gates and k would otherwise fall only in subthreshold, 0.3 V after 1 ms
XPC pbias on_h vbat_sw vbat_sw sg13_hv_pmos w=4u l=1u ; w/l 4 wins against M4 at 1.45 V ss 0 C
XOFF_g g on_hb vss vss sg13_hv_nmos w=1u l=2u ; l 2u for low leakage when on
XOFF_h h on_hb vss vss sg13_hv_nmos w=1u l=2u
XOFF_k k on_hb vss vss sg13_hv_nmos w=1u l=2u
.ends ibias
