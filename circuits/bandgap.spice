* after H. Banba et al., A CMOS Bandgap Reference Circuit with Sub-1-V Operation, JSSC 34(5)
.subckt bandgap vbat_sw vss on_h on_hb pbias vref ng_amp ng

* core mirror
XM1 na ng vbat_sw vbat_sw sg13_hv_pmos w=6u l=24u ; 144 um^2, strong inversion for branch match
XM2 nb ng vbat_sw vbat_sw sg13_hv_pmos w=6u l=24u
XM3 vref ng vbat_sw vbat_sw sg13_hv_pmos w=6u l=24u ; output branch: vref = R4 x branch current

* q1, four units
XQ1_1 na na vss vss npn13G2 Nx=1 selft=0 ; units average the per-instance area draw; selft=0, 20 nW a unit
XQ1_2 na na vss vss npn13G2 Nx=1 selft=0
XQ1_3 na na vss vss npn13G2 Nx=1 selft=0
XQ1_4 na na vss vss npn13G2 Nx=1 selft=0

* q2, 96 units
XQ2_1 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; N = 24 for dVBE = 84 mV at 27 C
XQ2_2 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_3 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_4 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_5 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_6 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_7 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_8 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_9 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_10 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_11 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_12 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_13 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_14 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_15 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_16 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_17 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_18 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_19 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_20 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_21 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_22 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_23 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_24 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_25 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_26 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_27 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_28 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_29 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_30 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_31 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_32 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_33 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_34 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_35 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_36 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_37 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_38 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_39 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_40 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_41 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_42 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_43 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_44 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_45 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_46 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_47 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_48 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_49 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_50 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_51 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_52 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_53 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_54 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_55 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_56 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_57 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_58 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_59 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_60 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_61 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_62 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_63 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_64 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_65 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_66 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_67 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_68 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_69 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_70 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_71 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_72 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_73 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_74 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_75 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_76 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_77 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_78 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_79 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_80 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_81 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_82 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_83 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_84 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_85 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_86 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_87 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_88 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_89 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_90 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_91 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_92 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_93 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_94 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_95 nq2 nq2 vss vss npn13G2 Nx=1 selft=0
XQ2_96 nq2 nq2 vss vss npn13G2 Nx=1 selft=0

* r1, 14 units (ptat)
XR1_m1 nb r1_7 vss rhigh w=1u l=266.708u ; 7 units (1u x 38u) an element, 0.118u more a swallowed joint
XR1_m2 r1_7 nq2 vss rhigh w=1u l=266.708u

* r2, q1 side: 24 + 52 units, amplifier tap at 52/76 of vbe
XR2AA_m1 na r2aa_8 vss rhigh w=1u l=304.826u ; 8 units an element
XR2AA_m2 r2aa_8 r2aa_16 vss rhigh w=1u l=304.826u
XR2AA_m3 r2aa_16 ta vss rhigh w=1u l=304.826u
XR2AB_m1 ta r2ab_13 vss rhigh w=1u l=495.416u ; 13 units an element
XR2AB_m2 r2ab_13 r2ab_26 vss rhigh w=1u l=495.416u
XR2AB_m3 r2ab_26 r2ab_39 vss rhigh w=1u l=495.416u
XR2AB_m4 r2ab_39 vss vss rhigh w=1u l=495.416u

* r2, q2 side
XR2BA_m1 nb r2ba_8 vss rhigh w=1u l=304.826u ; same units as the q1 side, so the taps match
XR2BA_m2 r2ba_8 r2ba_16 vss rhigh w=1u l=304.826u
XR2BA_m3 r2ba_16 tb vss rhigh w=1u l=304.826u
XR2BB_m1 tb r2bb_13 vss rhigh w=1u l=495.416u
XR2BB_m2 r2bb_13 r2bb_26 vss rhigh w=1u l=495.416u
XR2BB_m3 r2bb_26 r2bb_39 vss rhigh w=1u l=495.416u
XR2BB_m4 r2bb_39 vss vss rhigh w=1u l=495.416u

* r4, 37 units
XR4_m1 vref r4_12 vss rhigh w=1u l=457.298u ; 12 units an element
XR4_m2 r4_12 r4_24 vss rhigh w=1u l=457.298u
XR4_m3 r4_24 vss vss rhigh w=1u l=495.416u ; 13 units

* amplifier
XPT tail pbias vbat_sw vbat_sw sg13_hv_pmos w=4u l=8u ; one pbias unit, 200 nA
XPB da tb tail tail sg13_hv_pmos w=80u l=4u ; 320 um^2 for offset; w/l 20 keeps |vgs| 0.64 V at ss 0 C
XPA db ta tail tail sg13_hv_pmos w=80u l=4u
XNA da da vss vss sg13_hv_nmos w=3u l=30u ; 90 um^2; vgs must stay 0.15 V under the tail at fast_hot
XNB ng_amp da vss vss sg13_hv_nmos w=3u l=30u ; output sink
XNC db db vss vss sg13_hv_nmos w=3u l=30u
XND dp db vss vss sg13_hv_nmos w=3u l=30u ; mirror to the top pmos pair
XPP dp dp vbat_sw vbat_sw sg13_hv_pmos w=2u l=30u ; 60 um^2
XPO ng_amp dp vbat_sw vbat_sw sg13_hv_pmos w=2u l=30u ; output source

* compensation
XRZ_m1 ncz ng vss rhigh w=1u l=304.826u ; 8 units
XCC ncz vbat_sw cap_cmim w=40u l=40u ; 2.4 pF to the rail, so ng follows it at power-up

* start-up
* injects into both diode stacks and presets ng low until a copy of the core current
* flips the sx/sy latch, which then turns its own sense load off
XMS1 sx ng vbat_sw vbat_sw sg13_hv_pmos w=6u l=24u ; copy of a core branch
XMS2 sx ng vbat_sw vbat_sw sg13_hv_pmos w=6u l=24u ; two copies: sense current is two branches
XRL sx sxl vss rhigh w=0.5u l=700u ; 2 Mohm: releases at about 0.7 of the branch current
XML sxl sy sxe vss sg13_hv_nmos w=1u l=1u ; sense load on only while sy is high, so nothing flows after release
XMEN sxe on_h vss vss sg13_hv_nmos w=1u l=1u
XIP sy sx vbat_sw vbat_sw sg13_hv_pmos w=0.5u l=10u ; weak pmos: threshold near the nmos vth
XIN sy sx vss vss sg13_hv_nmos w=2u l=1u ; strong nmos against the weak XIP
XCSX sx vss cap_cmim w=7u l=7u ; 75 fF holds sx low while the rail rises
XCSY sy vbat_sw cap_cmim w=10u l=10u ; 150 fF pulls sy up with the rail
XINJ1 na sx vbat_sw vbat_sw sg13_hv_pmos w=1u l=10u ; na peaks near 0.66 V at every corner
XINJ2 nq2 sx vbat_sw vbat_sw sg13_hv_pmos w=1u l=10u
XRPD ncz nsu vss rhigh w=0.5u l=700u ; 2 Mohm limits the preset pull-down to 0.3 to 1 uA
XSU nsu sy vss vss sg13_hv_nmos w=1u l=1u ; pulls the cc node down until core current is sensed

* off clamps
XOFF_vref vref on_hb vss vss sg13_hv_nmos w=1u l=2u ; l 2u for low leakage when on
XOFF_ng ng on_hb vss vss sg13_hv_nmos w=1u l=2u
XOFF_sx sx on_hb vss vss sg13_hv_nmos w=1u l=2u
XOFF_sy sy on_hb vss vss sg13_hv_nmos w=1u l=2u
XOFF_sxe sxe on_hb vss vss sg13_hv_nmos w=1u l=2u
XOFF_tail tail on_hb vss vss sg13_hv_nmos w=1u l=2u
XOFF_da da on_hb vss vss sg13_hv_nmos w=1u l=2u
XOFF_db db on_hb vss vss sg13_hv_nmos w=1u l=2u
XOFF_dp dp on_hb vss vss sg13_hv_nmos w=1u l=2u
.ends bandgap
