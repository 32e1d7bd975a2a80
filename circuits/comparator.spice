* comparator: PMOS-input preamplifier (positive-feedback loads) driving a clocked StrongARM latch, on vbat_sw.
* Ports: vbat_sw vss on_h pbias inp inn latch_h outp outn.  Domain: vbat_sw (sg13_hv only).
* inp = vtap, inn = vref (both about 0.50 V).  outp high means inp < inn (cell low).
* latch_h = 0 (reset): both StrongARM nodes precharged high, so outp = outn = 0 (design review, DR-1).
* Preamp: tail 2 x I0 (two pbias units, 400 nA); loads are NMOS diodes (strong inversion, L = 30u) in parallel
* with a cross-coupled pair of 0.85 of their width: differential load conductance cut to about 0.08 of the
* diodes', gain 26 to 29 at the corners (at least 20, design review, DR-7).  The latch draws only while it
* regenerates (no static path once decided, none in reset).
* Figures (schematic; scratch runs in the comparator folder):
*   tt, 2.2 V, 27 C (c1_tt_2.2_1_50, c1_tt_2.2_-1_100, off_tt_s1..10 / offdn_tt_s1..10, schematic):
*     preamp 400 nA (2 x I0); gain 27.8 at the latch instant (63.9 us after a cold start);
*     decides 10.9 ns (50 ns edges) / 14.3 ns (100 ns edges) after latch_h crosses mid-rail, 1 mV input;
*     clocked offset (inp stepped 0.2 mV a decision every 2 us, up and down ramps averaged):
*     0.0 mV nominal, sigma 1.25 mV over seeds 1 to 10 (mean 0.25 mV); ramp lag +-0.3 mV (preamp tau about 2 us);
*     kickback (0.5 Mohm source, 50 fF wire on each input): -0.9 mV / +0.18 mV common mode on inp and inn,
*     differential under 0.01 mV, within 0.0004 mV of the pre-decision value 0.9 us after latch_h rises;
*     average 466 nA (50 ns edges) / 491 nA (100 ns edges) over a 2 us decision period, about 402 nA over a sample.
*   slow_cold, vbat_sw 1.41 V, 0 C (c1_slow_cold_1.41_-1_100, cm_slow_cold_1.41_*, schematic): gain 29.3;
*     decides in 19.4 ns (100 ns edges); tail |Vds| 0.22 V at 0.50 V input common mode, 0.17 V at 0.55 V
*     (tail current 398 / 397 nA: the pair fits); kickback -0.7 mV common mode; 422 nA per 2 us period.
*   fast_hot, 2.8 V, 70 C (c1_fast_hot_2.8_1_20, schematic): gain 26.1; decides in 11.4 ns (20 ns edges);
*     kickback -1.06 mV common mode; 496 to 504 nA per 2 us decision period (hold mode; off_fh_s1, c1).
*   Offset, seeds 1 to 3 (off_sc_s*, off_fh_s*, up and down): slow_cold 1.0, 0.4, -1.8 mV; fast_hot 1.2, 0.4,
*     -1.8 mV; tt 1.0, 0.4, -1.8 mV (mismatch dominates; it moves little with corner).
*   Small signal, tt (cmp_noise, estimate at the reset operating point): gain 27.75, -3 dB at 76 kHz; input
*     noise 35 uV rms from .noise (output noise / gain: an estimate; devices are silent in transient); input C 89 fF.
*   With the divider, from cold (pair_*: vref an ideal 0.500 V behind 50 kohm): correct at 1.59 / 1.61 V (tap A)
*     at tt, slow_cold and fast_hot, and 1.67 / 1.69 V (tap B) at tt.
*   Off (vbat_sw = 0): every node has a channel to vss or vbat_sw; inner nodes decay slowly (preamp outputs
*     0.2 V 1 ms after power-down, outp/outn -11 mV; cmp_offstate): see the note on inner nodes at power-down.
* on_h is not used inside: with vbat_sw at 0 the block is off; the port is kept for the shared interface.
* Wiring: inp = vtap, inn = vref, pbias from ibias, latch_h from the latch level shifter; outp/outn each to one
* ls_down NMOS gate.
.subckt comparator vbat_sw vss on_h pbias inp inn latch_h outp outn
* --- preamplifier ---
XT1  tail pbias vbat_sw vbat_sw sg13_hv_pmos w=4u l=8u ; tail unit 1 of 2 (I0 = 200 nA each; comparator budget 0.5 uA, architecture Budgets)
XT2  tail pbias vbat_sw vbat_sw sg13_hv_pmos w=4u l=8u ; tail unit 2 of 2
XP1  ap inp tail tail sg13_hv_pmos w=20u l=2u ; input (vtap side): 40 um^2 (sigma Vth 0.7 mV), weak inversion for gm/I and a low |Vgs| (headroom at 1.45 V ss 0 C); n-well to source
XP2  an inn tail tail sg13_hv_pmos w=20u l=2u ; input (vref side): as XP1
XD1  ap ap vss vss sg13_hv_nmos w=2u l=30u ; diode load: 60 um^2, strong inversion, long L (Vgs 0.76 V, Vov about 0.25 V at tt, 200 nA shared with XX2), so its mismatch referred to the input is small (about 0.5 mV with the cross pair)
XD2  an an vss vss sg13_hv_nmos w=2u l=30u ; diode load: as XD1
XX1  ap an vss vss sg13_hv_nmos w=1.7u l=30u ; cross-coupled load, 0.85 of the diode's width (same L, same Vgs: the ratio holds at every corner): gain 26 to 29 (DR-7), far from latching (a ratio of 1)
XX2  an ap vss vss sg13_hv_nmos w=1.7u l=30u ; cross-coupled load: as XX1
* --- StrongARM latch: ap high (inp < inn) pulls x low first, so outp = not(x) rises ---
XLT  lt latch_h vss vss sg13_hv_nmos w=0.5u l=1u ; clocked tail: conducts only while latch_h is high (latch draws only while it regenerates); narrow to limit the crowbar current during 100 ns latch_h edges (0.5 uA line in hold mode)
XL1  p ap lt vss sg13_hv_nmos w=2u l=1u ; latch input: 2 um^2 (sigma 5 mV, divided by the preamp gain of about 27 at the input); small for less switched charge and kickback
XL2  q an lt vss sg13_hv_nmos w=2u l=1u ; latch input: as XL1
XL3  x y p vss sg13_hv_nmos w=0.5u l=0.5u ; regenerative NMOS: small, the decision has 200 ns and takes under 20 ns; less charge per decision
XL4  y x q vss sg13_hv_nmos w=0.5u l=0.5u ; regenerative NMOS: as XL3
XL5  x y vbat_sw vbat_sw sg13_hv_pmos w=0.5u l=0.5u ; regenerative PMOS: as XL3
XL6  y x vbat_sw vbat_sw sg13_hv_pmos w=0.5u l=0.5u ; regenerative PMOS: as XL3
XR1  x latch_h vbat_sw vbat_sw sg13_hv_pmos w=0.5u l=2u ; reset x high while latch_h = 0; weak (long L): limits crowbar current while slow latch_h edges overlap with the tail, and still resets x in about 30 ns
XR2  y latch_h vbat_sw vbat_sw sg13_hv_pmos w=0.5u l=2u ; reset y high: as XR1
XR3  p latch_h vbat_sw vbat_sw sg13_hv_pmos w=0.5u l=2u ; reset p high (no memory of the last decision); weak as XR1
XR4  q latch_h vbat_sw vbat_sw sg13_hv_pmos w=0.5u l=2u ; reset q high: as XR3
* --- output inverters: reset (x = y = high) gives outp = outn = 0 ---
XOP1 outp x vbat_sw vbat_sw sg13_hv_pmos w=0.5u l=0.5u ; drives one sg13_hv_nmos gate (1u x 0.5u) and 20 fF within a few ns; small so it loads x little
XON1 outp x vss vss sg13_hv_nmos w=0.5u l=0.5u ; holds outp at 0 in reset
XOP2 outn y vbat_sw vbat_sw sg13_hv_pmos w=0.5u l=0.5u ; as XOP1
XON2 outn y vss vss sg13_hv_nmos w=0.5u l=0.5u ; as XON1
.ends
