* bandgap: sub-1 V Banba bandgap reference with resistive subdivision of VBE, own start-up
* (H. Banba et al., "A CMOS Bandgap Reference Circuit with Sub-1-V Operation", IEEE JSSC 34(5),
* 1999; K. Lasanen et al., "Design of a 1-V Low Power CMOS Bandgap Reference Based on Resistive
* Subdivision", IEEE MWSCAS 2002).
* Ports: vbat_sw (switched battery rail, 0 V when off), vss, on_h (raw-vbat enable), on_hb (its
*   complement; a port added to the architecture's list, gates the off pull-downs), pbias (gate
*   of the 200 nA PMOS unit, from ibias), vref (output, about 0.50 V), ng_amp (the amplifier's
*   output) and ng (the core mirror's gate): the loop closes outside the block, where
*   kosdip_afe joins ng_amp to ng, so that the stab bench can break it at the amplifier output.
* Domain: vbat_sw. Devices: sg13_hv MOS, npn13G2 (diode-connected), rhigh, cap_cmim.
* Core: three equal PMOS branches carry I = VBE/R2 + dVBE/R1 (Q1 : Q2 = 4 : 96 unit npn13G2,
*   N = 24). The amplifier holds the two taps equal, at alpha = 52/76 = 0.684 of the diode nodes
*   (R2 split 24 : 52 units), so its PMOS pair sits at 0.34 to 0.45 V. vref = R4 I.
*   All resistors are drawn as one rhigh unit (w 1 um, l 38 um, 53.8 kohm), so TC1 cancels in R4/R2 and
*   R4/R1. R2/R1 = 76/14 was set with TC1 acting on the Q current (runs at 0, 27 and 70 C).
*   Netlist elements: each series run of units is one element of 7 to 13 units, as long as its units
*   plus 0.118 um for each joint it swallows (a joint's two contact ends), so resistance and TC are the
*   units'. The figures below were measured in scratch runs with one element a unit, except the
*   phase margin, which is the stab bench's on this netlist (CI, schematic).
* Start-up (design review DR-4): while sx is low it injects into both diode stacks and pulls the
*   mirror gate down through 2 Mohm until a copy of the core current (XMS1, XMS2 into XRL) flips
*   the sx/sy latch. The latch turns its own sense load off, so the start-up draws nothing after
*   release. on_hb re-arms it when off.
* Off (on_hb = vbat, vbat_sw = 0): vref and every inner node pulled to vss, no floating node.
* Figures, schematic, scratch runs in /work/scratch/bandgap (final_runs.sh, final_summary.txt):
*   vref tt 27 C 0.49974 V; tt 0 C 0.49966 V; tt 70 C 0.49992 V (spread 0.26 mV, 0.05%)
*     (tr_Z_tt, tr_Z_tt0, tr_Z_tt70); slow_cold 0.50082 V; fast_hot 0.50065 V.
*   Line, tt: 0.49984 / 0.49974 / 0.49972 V at vbat_sw 1.45 / 2.2 / 2.8 V: -0.09 mV/V.
*   Settling from every node at 0 V, pbias from a bench 0 -> 200 nA ramp over 10 us, 0.3 pF
*     load: within 0.3 mV of the 200 us value by 26.5 us (tt), 37.7 us (slow_cold),
*     23.6 us (fast_hot) after on; within 1 mV by 21.5, 33.7, 22.0 us (tr_Z_*). With the
*     project's vswitch and ibias in the same cold run (sys_*): 22.2, 34.5, 36.9 us. Five
*     mismatch seeds at slow_cold and fast_hot: all start, 0.3 mV by 37.8 us at worst.
*   Phase margin (stab bench, loop broken at ng_amp/ng, with the project's vswitch, ibias and the
*     comparator as load): 63.5 deg at 50 kHz (tt), 59.7 deg at 53 kHz (slow_cold), 69.5 deg at
*     42 kHz (fast_hot); gain margin 11 to 17 dB.
*   Current at 2.2 V tt 1.120 uA (amplifier 0.4 uA; start-up 0 after release); 0.94 uA
*     slow_cold; 1.46 uA fast_hot. Charge from on to 68 us at tt: 105 pC (start-up about 28).
*   Largest VCE (= VBE) 0.67 V at slow_cold, 0.72 V at ss 0 C 2.8 V; kit BVCEO 1.4 V.
*   Q1 node peak during start-up 0.66 V (tt), 0.67 V (slow_cold), 0.61 V (fast_hot).
*   Mismatch, tt, seeds 1-5: 0.5225 / 0.4982 / 0.4929 / 0.4976 / 0.5047 V (sample sigma 2.3%;
*     from gate sensitivities about 1.2%: amplifier 0.76%, npn 0.7%, mirror 0.45%, rhigh;
*     above the architecture's 1.04% line: open, see the design note on bandgap mismatch).
*   Output resistance R4 = 2.0 Mohm (the loop does not regulate vref): 50 fC of kickback
*     moves vref by 115 mV, recovering with tau 0.8 us on a 0.3 pF load (off_tt).
* selft=0 on every npn13G2: a unit dissipates 20 nW settled, about 1 uW at most in start-up.
.subckt bandgap vbat_sw vss on_h on_hb pbias vref ng_amp ng

* --- core current mirror: three equal branches (Q1 side, Q2 side, output)
XM1 na ng vbat_sw vbat_sw sg13_hv_pmos w=6u l=24u ; 144 um^2, W/L 1/4 strong inversion: branch current match (vref mismatch, design review DR-3)
XM2 nb ng vbat_sw vbat_sw sg13_hv_pmos w=6u l=24u ; 144 um^2, same as XM1; |Vgs| about 1.0 V at ss 0 C keeps ng >= 0.45 V at 1.45 V
XM3 vref ng vbat_sw vbat_sw sg13_hv_pmos w=6u l=24u ; 144 um^2, output branch: vref = R4 x branch current

* --- Q1: 4 unit npn13G2, diode-connected (VCE = VBE < 0.75 V). selft=0: 20 nW a unit settled, about 1 uW at most during start-up: self-heating negligible
XQ1_1 na na vss vss npn13G2 Nx=1 selft=0 ; Q1 unit 1/4 (units average the per-instance area draw, DR-3)
XQ1_2 na na vss vss npn13G2 Nx=1 selft=0 ; Q1 unit 2/4 (units average the per-instance area draw, DR-3)
XQ1_3 na na vss vss npn13G2 Nx=1 selft=0 ; Q1 unit 3/4 (units average the per-instance area draw, DR-3)
XQ1_4 na na vss vss npn13G2 Nx=1 selft=0 ; Q1 unit 4/4 (units average the per-instance area draw, DR-3)

* --- Q2: 96 unit npn13G2 (N = 24), diode-connected, selft=0 as Q1
XQ2_1 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 1/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_2 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 2/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_3 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 3/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_4 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 4/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_5 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 5/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_6 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 6/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_7 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 7/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_8 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 8/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_9 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 9/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_10 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 10/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_11 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 11/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_12 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 12/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_13 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 13/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_14 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 14/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_15 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 15/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_16 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 16/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_17 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 17/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_18 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 18/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_19 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 19/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_20 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 20/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_21 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 21/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_22 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 22/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_23 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 23/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_24 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 24/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_25 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 25/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_26 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 26/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_27 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 27/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_28 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 28/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_29 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 29/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_30 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 30/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_31 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 31/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_32 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 32/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_33 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 33/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_34 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 34/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_35 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 35/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_36 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 36/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_37 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 37/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_38 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 38/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_39 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 39/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_40 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 40/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_41 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 41/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_42 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 42/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_43 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 43/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_44 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 44/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_45 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 45/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_46 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 46/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_47 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 47/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_48 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 48/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_49 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 49/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_50 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 50/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_51 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 51/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_52 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 52/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_53 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 53/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_54 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 54/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_55 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 55/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_56 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 56/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_57 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 57/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_58 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 58/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_59 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 59/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_60 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 60/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_61 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 61/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_62 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 62/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_63 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 63/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_64 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 64/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_65 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 65/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_66 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 66/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_67 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 67/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_68 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 68/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_69 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 69/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_70 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 70/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_71 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 71/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_72 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 72/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_73 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 73/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_74 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 74/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_75 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 75/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_76 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 76/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_77 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 77/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_78 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 78/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_79 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 79/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_80 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 80/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_81 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 81/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_82 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 82/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_83 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 83/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_84 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 84/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_85 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 85/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_86 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 86/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_87 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 87/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_88 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 88/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_89 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 89/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_90 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 90/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_91 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 91/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_92 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 92/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_93 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 93/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_94 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 94/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_95 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 95/96 (N = 24 for dVBE = 84 mV at 27 C)
XQ2_96 nq2 nq2 vss vss npn13G2 Nx=1 selft=0 ; Q2 unit 96/96 (N = 24 for dVBE = 84 mV at 27 C)

* --- R1 (PTAT): 14 units, 0.75 Mohm; sets the Q current dVBE/R1 (about 110 nA at tt)
XR1_m1 nb r1_7 vss rhigh w=1u l=266.708u ; 7 units (1 um x 38 um) of 14 in XR1, merged for simulation
XR1_m2 r1_7 nq2 vss rhigh w=1u l=266.708u ; 7 units (1 um x 38 um) of 14 in XR1, merged for simulation

* --- R2 (CTAT), Q1 side: 24 + 52 units (4.1 Mohm), amplifier tap at alpha = 52/76 = 0.684 of VBE
XR2AA_m1 na r2aa_8 vss rhigh w=1u l=304.826u ; 8 units (1 um x 38 um) of 24 in XR2AA, merged for simulation
XR2AA_m2 r2aa_8 r2aa_16 vss rhigh w=1u l=304.826u ; 8 units (1 um x 38 um) of 24 in XR2AA, merged for simulation
XR2AA_m3 r2aa_16 ta vss rhigh w=1u l=304.826u ; 8 units (1 um x 38 um) of 24 in XR2AA, merged for simulation
XR2AB_m1 ta r2ab_13 vss rhigh w=1u l=495.416u ; 13 units (1 um x 38 um) of 52 in XR2AB, merged for simulation
XR2AB_m2 r2ab_13 r2ab_26 vss rhigh w=1u l=495.416u ; 13 units (1 um x 38 um) of 52 in XR2AB, merged for simulation
XR2AB_m3 r2ab_26 r2ab_39 vss rhigh w=1u l=495.416u ; 13 units (1 um x 38 um) of 52 in XR2AB, merged for simulation
XR2AB_m4 r2ab_39 vss vss rhigh w=1u l=495.416u ; 13 units (1 um x 38 um) of 52 in XR2AB, merged for simulation

* --- R2 (CTAT), Q2 side: same split; R2/R1 = 76/14 sets the PTAT/CTAT weight, tuned with rhigh's TC1 in place
XR2BA_m1 nb r2ba_8 vss rhigh w=1u l=304.826u ; 8 units (1 um x 38 um) of 24 in XR2BA, merged for simulation
XR2BA_m2 r2ba_8 r2ba_16 vss rhigh w=1u l=304.826u ; 8 units (1 um x 38 um) of 24 in XR2BA, merged for simulation
XR2BA_m3 r2ba_16 tb vss rhigh w=1u l=304.826u ; 8 units (1 um x 38 um) of 24 in XR2BA, merged for simulation
XR2BB_m1 tb r2bb_13 vss rhigh w=1u l=495.416u ; 13 units (1 um x 38 um) of 52 in XR2BB, merged for simulation
XR2BB_m2 r2bb_13 r2bb_26 vss rhigh w=1u l=495.416u ; 13 units (1 um x 38 um) of 52 in XR2BB, merged for simulation
XR2BB_m3 r2bb_26 r2bb_39 vss rhigh w=1u l=495.416u ; 13 units (1 um x 38 um) of 52 in XR2BB, merged for simulation
XR2BB_m4 r2bb_39 vss vss rhigh w=1u l=495.416u ; 13 units (1 um x 38 um) of 52 in XR2BB, merged for simulation

* --- R4 (output): 37 units, 2.0 Mohm: vref = (R4/R2) VBE + (R4/R1) dVBE = 0.50 V; also vref's DC output resistance
XR4_m1 vref r4_12 vss rhigh w=1u l=457.298u ; 12 units (1 um x 38 um) of 37 in XR4, merged for simulation
XR4_m2 r4_12 r4_24 vss rhigh w=1u l=457.298u ; 12 units (1 um x 38 um) of 37 in XR4, merged for simulation
XR4_m3 r4_24 vss vss rhigh w=1u l=495.416u ; 13 units (1 um x 38 um) of 37 in XR4, merged for simulation

* --- amplifier: PMOS pair (n-well to source), symmetrical OTA so that ng reaches vbat_sw - 1 V at 2.8 V
XPT tail pbias vbat_sw vbat_sw sg13_hv_pmos w=4u l=8u ; tail: one pbias unit, 200 nA (architecture, shared interfaces)
XPB da tb tail tail sg13_hv_pmos w=80u l=4u ; input (Q2 tap), 320 um^2 >= 250 for offset (DR-3); W/L 20: |Vgs| 0.64 V at ss 0 C
XPA db ta tail tail sg13_hv_pmos w=80u l=4u ; input (Q1 tap), 320 um^2, as XPB
XNA da da vss vss sg13_hv_nmos w=3u l=30u ; load diode, 90 um^2 >= 50 (DR-3); moderate inversion: its Vgs (0.62 V at fast_hot) must stay 0.15 V under the tail (0.77 V)
XNB ng_amp da vss vss sg13_hv_nmos w=3u l=30u ; output sink (amplifier output device, drain on the port ng_amp)
XNC db db vss vss sg13_hv_nmos w=3u l=30u ; load diode, 90 um^2
XND dp db vss vss sg13_hv_nmos w=3u l=30u ; mirror to the top PMOS pair, 90 um^2
XPP dp dp vbat_sw vbat_sw sg13_hv_pmos w=2u l=30u ; top mirror diode, 60 um^2 >= 50
XPO ng_amp dp vbat_sw vbat_sw sg13_hv_pmos w=2u l=30u ; output source (amplifier output device, drain on the port ng_amp)

* --- compensation: dominant pole at ng, series zero (Rz Cc) for phase margin
XRZ_m1 ncz ng vss rhigh w=1u l=304.826u ; 8 units (1 um x 38 um) of 8 in XRZ, merged for simulation
XCC ncz vbat_sw cap_cmim w=40u l=40u ; Cc 2.4 pF to vbat_sw: ng follows the rail at power-up (core off)

* --- start-up (design review DR-4): active while sx is low; senses core current by XMS1/XMS2 and latches off
XMS1 sx ng vbat_sw vbat_sw sg13_hv_pmos w=6u l=24u ; core-current sense, copy of a branch
XMS2 sx ng vbat_sw vbat_sw sg13_hv_pmos w=6u l=24u ; second copy: sense current = 2 branches
XRL sx sxl vss rhigh w=0.5u l=700u ; sense load 2 Mohm: releases at about 0.7 of the nominal branch current (ratio to R2 tracks the corner)
XML sxl sy sxe vss sg13_hv_nmos w=1u l=1u ; latch: sense load on only while sy is high, so nothing flows once released
XMEN sxe on_h vss vss sg13_hv_nmos w=1u l=1u ; enable: sense path only while on_h is high
XIP sy sx vbat_sw vbat_sw sg13_hv_pmos w=0.5u l=10u ; inverter, weak PMOS: threshold near the NMOS Vth
XIN sy sx vss vss sg13_hv_nmos w=2u l=1u ; inverter, strong NMOS
XCSX sx vss cap_cmim w=7u l=7u ; 75 fF: holds sx low while vbat_sw rises (start-up armed)
XCSY sy vbat_sw cap_cmim w=10u l=10u ; 150 fF: pulls sy up with vbat_sw (start-up armed)
XINJ1 na sx vbat_sw vbat_sw sg13_hv_pmos w=1u l=10u ; injector into Q1: na peaks 0.66, 0.67, 0.61 V at tt, slow_cold, fast_hot (0.59 V at tt 70 C)
XINJ2 nq2 sx vbat_sw vbat_sw sg13_hv_pmos w=1u l=10u ; injector into Q2, so the Q2 side is charged too
XRPD ncz nsu vss rhigh w=0.5u l=700u ; 2 Mohm: limits the preset pull-down to about 0.3-1 uA (supply spread 3x rather than 14x for a bare MOS)
XSU nsu sy vss vss sg13_hv_nmos w=1u l=1u ; preset switch: pulls the Cc node down until core current is sensed

* --- off (on_hb = vbat): every inner node to vss; vref to vss
XOFF_vref vref on_hb vss vss sg13_hv_nmos w=1u l=2u ; off pull-down: vref to vss when off; L 2 um for low leakage when on
XOFF_ng ng on_hb vss vss sg13_hv_nmos w=1u l=2u ; off pull-down: mirror gates; L 2 um for low leakage when on
XOFF_sx sx on_hb vss vss sg13_hv_nmos w=1u l=2u ; off pull-down: start-up latch re-armed; L 2 um for low leakage when on
XOFF_sy sy on_hb vss vss sg13_hv_nmos w=1u l=2u ; off pull-down: start-up latch; L 2 um for low leakage when on
XOFF_sxe sxe on_hb vss vss sg13_hv_nmos w=1u l=2u ; off pull-down: start-up stack; L 2 um for low leakage when on
XOFF_tail tail on_hb vss vss sg13_hv_nmos w=1u l=2u ; off pull-down: amplifier tail; L 2 um for low leakage when on
XOFF_da da on_hb vss vss sg13_hv_nmos w=1u l=2u ; off pull-down: amplifier load; L 2 um for low leakage when on
XOFF_db db on_hb vss vss sg13_hv_nmos w=1u l=2u ; off pull-down: amplifier load; L 2 um for low leakage when on
XOFF_dp dp on_hb vss vss sg13_hv_nmos w=1u l=2u ; off pull-down: amplifier top mirror; L 2 um for low leakage when on
.ends bandgap
