# ls_up: latch_h lifted while vbat_sw rises

2026-12-23, extracted core (bandgap and divider), every other block as schematic.

- Seen: the trip bench stopped before its first decision at sf_cold_high (sf, 0 C, vdd 1.32 V,
  bcs passives) and at ss_bcs with "hold windows: latch_h rose before the ratios were read".
  When hold raises on at 5.54 us, vbat_sw rises from 0 to 1.8 V in about 60 ns, and latch_h
  followed it to 0.308 V at sf_cold_high and 0.310 V at ss_bcs, then fell back within 10 ns.
  The deck's check stops at 0.3 V.
- Cause: out_h of the latch shifter had no driver while the rail rose. Its only pull-down is
  the XBHN stack, gated by x, and x is carried up only by XCX and the weak XPX, so it lagged
  vbat_sw by up to 0.4 V and stayed below the NMOS threshold until vbat_sw passed about 1 V.
  In that time the channels of the comparator's reset PMOS (XR1 to XR4, gate on latch_h, source
  and bulk on vbat_sw) coupled about 100 nA into latch_h, 5.7 fC up to the peak. XBHP, in
  subthreshold, added 7 nA (0.3 fC) and the gate of XLT took 0.6 fC out. The shifter's input was
  defined throughout (latch at 0, in_b at vdd), so the undefined input and the latch copy of
  ls_up played no part.
- Change: a weak hold-down on out_h in circuits/ls_up.spice, one sg13_hv NMOS w=0.5u l=2u from
  out_h to vss gated by in_b. It is on from the 1.2 V side whenever in is low, whatever x does,
  and off before x falls when in rises. It sits in all three shifters.
- Run: the trip bench at the two failing crossings, before and after the change
  (`signoff sim sweeps/crossings.toml trip --corner sf_cold_high --samples 0` and the same with
  `--corner ss_bcs`), and after the change `signoff sim signoff/kosdip.toml trip --corner tt
  --samples 0`, `signoff sim signoff/kosdip.toml ramp vbat_first sleep --corner fast_hot
  --samples 0`, `signoff sim sweeps/crossings.toml vbat_first --corner tt_high_lowvdd,ff_hot_low
  --samples 0` and `signoff sim sweeps/crossings.toml trip --corner ss_bcs_high,sf_cold_low
  --samples 0`. The peaks of latch_h come from the trip deck's first transient (to 68.8 us, as
  the bench runs it) on the netlist before and after, at every corner above. The node currents
  and the shifter's delays at sf_cold_high come from copies of that deck with 0 V sources in the
  paths. None of these decks were kept. The decide, model and trim benches were not run.
- Result: every run decides and every row it serves is met.

| corner | latch_h peak before | after | falling trip | rising trip | hysteresis |
|---|---|---|---|---|---|
| sf_cold_high | 308 mV | 23 mV | 1.6003 V | 1.6784 V | 78.1 mV |
| ss_bcs | 310 mV | 27 mV | 1.6003 V | 1.6784 V | 78.1 mV |
| ss_bcs_high | 310 mV | 19 mV | 1.6004 V | 1.6785 V | 78.1 mV |
| sf_cold_low | 308 mV | 33 mV | 1.6002 V | 1.6783 V | 78.1 mV |
| tt | 258 mV | 18 mV | 1.5989 V | 1.6769 V | 78.0 mV |
| fast_hot | 242 mV | 17 mV | not run | | |
| tt_high_lowvdd | 258 mV | 21 mV | not run | | |
| ff_hot_low | 242 mV | 22 mV | not run | | |

The trip bench itself was not run before the change at ss_bcs_high and sf_cold_low, but its
first transient there also passed 0.3 V. The peaks at fast_hot, tt_high_lowvdd and ff_hot_low
are from the trip deck at those corners, not from the benches that ran there. At fast_hot the ramp gave 0 toggle errors and 514.1 ns from
cap's fall to latch_h's fall, and vbat_first and sleep drew 0.070 nA. The vbat_first crossings
gave no spurious start, the flag at most 61 uV and at most 0.040 nA before vdd (0.0021 nA at
tt_high_lowvdd).

At sf_cold_high the shifter's delay from latch to latch_h is 2.19 ns rising (2.14 ns before)
and 26.6 ns falling (28.4 ns before). When in falls, the hold-down pulls against XBHP until x
has risen, which adds 177 fC a decision from vbat_sw (575 fC against 398 fC), about 0.0002 nC
per sample against the charge row's 0.5 nC (the charge bench was not run). The hold-down
conducts only while in has fallen and x has not yet risen, so the shifter still draws no static
current.
