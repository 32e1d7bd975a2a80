.subckt comparator vbat_sw vss on_h on_hb pbias inp inn latch_h outp outn

* preamplifier
XT1 tail pbias vbat_sw vbat_sw sg13_hv_pmos w=4u l=8u ; two pbias units, 400 nA
XT2 tail pbias vbat_sw vbat_sw sg13_hv_pmos w=4u l=8u
XP1 ap inp tail tail sg13_hv_pmos w=20u l=2u ; 40 um^2, weak inversion for gm/I and headroom at 1.45 V ss 0 C
XP2 an inn tail tail sg13_hv_pmos w=20u l=2u
XD1 ap ap vss vss sg13_hv_nmos w=2u l=30u ; 60 um^2 in strong inversion, little offset at the input
XD2 an an vss vss sg13_hv_nmos w=2u l=30u
XX1 ap an vss vss sg13_hv_nmos w=1.7u l=30u ; 0.85 of the diode: gain 26 to 29 at every corner, far from latching
XX2 an ap vss vss sg13_hv_nmos w=1.7u l=30u

* strongarm latch
* ap high (inp below inn) pulls x low first, so outp rises
XLT lt latch_h vss vss sg13_hv_nmos w=0.5u l=1u ; narrow: little crowbar current on 100 ns latch_h edges
XL1 p ap lt vss sg13_hv_nmos w=2u l=1u ; small for charge and kickback; its offset is divided by the preamp gain
XL2 q an lt vss sg13_hv_nmos w=2u l=1u
XL3 x y p vss sg13_hv_nmos w=0.5u l=0.5u ; decides in under 20 ns of the 200 ns it has
XL4 y x q vss sg13_hv_nmos w=0.5u l=0.5u
XL5 x y vbat_sw vbat_sw sg13_hv_pmos w=0.5u l=0.5u ; as small as the nmos pair: less charge a decision
XL6 y x vbat_sw vbat_sw sg13_hv_pmos w=0.5u l=0.5u
XR1 x latch_h vbat_sw vbat_sw sg13_hv_pmos w=0.5u l=2u ; weak reset, still 30 ns
XR2 y latch_h vbat_sw vbat_sw sg13_hv_pmos w=0.5u l=2u
XR3 p latch_h vbat_sw vbat_sw sg13_hv_pmos w=0.5u l=2u ; no memory of the last decision
XR4 q latch_h vbat_sw vbat_sw sg13_hv_pmos w=0.5u l=2u

* outputs, both low in reset
XOP1 outp x vbat_sw vbat_sw sg13_hv_pmos w=0.5u l=0.5u ; one hv gate and 20 fF in a few ns
XON1 outp x vss vss sg13_hv_nmos w=0.5u l=0.5u ; holds outp at 0 in reset
XOP2 outn y vbat_sw vbat_sw sg13_hv_pmos w=0.5u l=0.5u
XON2 outn y vss vss sg13_hv_nmos w=0.5u l=0.5u

* off clamps
* with the rail at 0 the inner nodes would fall only in subthreshold, 0.2 V after 1 ms
XOFF_tail tail on_hb vss vss sg13_hv_nmos w=0.5u l=2u ; l 2u for low leakage when on
XOFF_ap ap on_hb vss vss sg13_hv_nmos w=0.5u l=2u
XOFF_an an on_hb vss vss sg13_hv_nmos w=0.5u l=2u
XOFF_x x on_hb vss vss sg13_hv_nmos w=0.5u l=2u
XOFF_y y on_hb vss vss sg13_hv_nmos w=0.5u l=2u
XOFF_outp outp on_hb vss vss sg13_hv_nmos w=0.5u l=2u
XOFF_outn outn on_hb vss vss sg13_hv_nmos w=0.5u l=2u
.ends comparator
