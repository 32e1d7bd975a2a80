# Crossings

The locked corners pair slow MOS with the lowest cell, low vdd and slow passives (slow_cold), and
fast MOS with the highest cell, high vdd and fast passives (fast_hot). The crossings take the
pairings those two leave out. Each runs once, nominal (no mismatch), outside CI, with the
benches of the blocks it stresses. `make crossings` runs them all from sweeps/crossings.toml,
which includes the project's configuration and adds the corners below and the vref bench
(benches/vref.sp: vref, tap A's ratio and vref/kA 100 ns before the latch edge of a cold sample
with settle 64).

| crossing | MOS | temp | vdd | cell | res, cap, hbt |
|---|---|---|---|---|---|
| ss_cold_low | ss | 0 C | 1.2 V | 1.45 V | typical |
| ff_hot_low | ff | 70 C | 1.08 V | 1.45 V | bcs |
| tt_high_lowvdd | tt | 27 C | 1.08 V | 2.8 V | typical |
| tt_low_highvdd | tt | 27 C | 1.32 V | 1.45 V | typical |
| sf | sf | 27 C | 1.2 V | 2.2 V | typical |
| fs | fs | 27 C | 1.2 V | 2.2 V | typical |
| ss_bcs | ss | 0 C | 1.08 V | 1.45 V | bcs |
| ff_wcs | ff | 70 C | 1.32 V | 2.8 V | wcs |

slow_cold already puts ss MOS at 0 C and 1.45 V with vdd 1.08 V and wcs passives, so
ss_cold_low keeps vdd and the passives typical. The ramp bench sets its own cell (1.45 to 2.8 V
and back), so at each crossing only its MOS, temperature, vdd and passives change.

## Benches chosen

| crossing | benches | why |
|---|---|---|
| ss_cold_low | startup, stab, vref, ramp | the slowest MOS at the lowest cell, with typical passives: ibias start-up, bandgap headroom and loop, header drop, comparator and shifters at the low cell |
| ff_hot_low | startup, stab, vref, ramp, vbat_first | the fastest, leakiest MOS at the lowest cell with low vdd: the bandgap start-up's release, the loop at little headroom, leakage on floating nodes before vdd |
| tt_high_lowvdd | startup, ramp, vbat_first | the shifters' least overdrive (HV NMOS from 1.08 V against PMOS at 2.8 V), the largest cell edge before vdd, npn VCE at the highest cell |
| tt_low_highvdd | startup, stab, vref, ramp, vbat_first | vdd within 0.13 V of the cell: shifters and the flag latch, and the references at the low cell |
| sf, fs | startup, stab, vref, ramp | N against P strength: ratioed shifters, the latch, the Oguey reference and the amplifier |
| ss_bcs, ff_wcs | startup, stab, vref, ramp (ff_wcs adds sleep) | rhigh and hbt against the MOS: bandgap currents, vref and start-up, and ff_wcs is also the leakiest case at 2.8 V and 70 C |

The charge bench is left out because its row is defined at tt only, and the blocks it sums are
covered by the benches above.

## The hold-mode benches' crossings

The trip, decide, model and trim benches run at twelve more crossings, in one sweep of `make
crossings` (HOLD_CROSSINGS in the Makefile): sf and fs MOS at 0 C with bcs passives and at 70 C
with wcs passives (against the locked corners' pairing of cold with wcs and hot with bcs), ss
with bcs and ff with wcs, each at vdd 1.08 V with the cell at 1.45 V (low) and at vdd 1.32 V with
the cell at 2.8 V (high). The benches set the cell themselves, so the cell of a crossing does not
act on them. The trim bench searches at 27 C and then measures the trip at the crossing's own
temperature.

| crossing | MOS | temp | vdd | cell | res, cap, hbt |
|---|---|---|---|---|---|
| sf_cold_low, sf_cold_high | sf | 0 C | 1.08 V, 1.32 V | 1.45 V, 2.8 V | bcs |
| sf_hot_low, sf_hot_high | sf | 70 C | 1.08 V, 1.32 V | 1.45 V, 2.8 V | wcs |
| fs_cold_low, fs_cold_high | fs | 0 C | 1.08 V, 1.32 V | 1.45 V, 2.8 V | bcs |
| fs_hot_low, fs_hot_high | fs | 70 C | 1.08 V, 1.32 V | 1.45 V, 2.8 V | wcs |
| ss_bcs, ss_bcs_high | ss | 0 C | 1.08 V, 1.32 V | 1.45 V, 2.8 V | bcs |
| ff_wcs_low, ff_wcs | ff | 70 C | 1.08 V, 1.32 V | 1.45 V, 2.8 V | wcs |

### Results at fbc9006, the comparator and ibias drawn

`make crossings SWEEP_JOBS=4` at commit fbc9006, nominal, with the bandgap, the divider, the
comparator and ibias extracted and reduced, the level shifters, vswitch and the trim inverter as
schematics, beside `make trip-seeds`.

The eight crossings of the other benches gave every figure and met all 59 rows they serve:

| crossing | iref (us) | vref (us) | npn VCE (V) | phase margin (deg) | vref/kA (V) | ramp toggle errors | cap to latch_h (ns) |
|---|---|---|---|---|---|---|---|
| ss_cold_low | 15.9 | 38.6 | 0.657 | 56.9 | 1.5997 | 0 | 514.5 |
| ff_hot_low | 6.2 | 25.0 | 0.545 | 65.9 | 1.6030 | 0 | 515.3 |
| tt_high_lowvdd | 7.4 | 28.6 | 0.672 | not chosen | not chosen | 0 | 515.1 |
| tt_low_highvdd | 8.9 | 33.6 | 0.619 | 57.8 | 1.6000 | 0 | 514.0 |
| sf | 7.5 | 29.7 | 0.658 | 57.7 | 1.5994 | 0 | 514.3 |
| fs | 7.4 | 29.2 | 0.655 | 57.3 | 1.5995 | 0 | 514.4 |
| ss_bcs | 15.7 | 32.0 | 0.650 | 62.1 | 1.6014 | 0 | 515.4 |
| ff_wcs | 7.1 | 32.7 | 0.604 | 57.1 | 1.6041 | 0 | 515.1 |

Against 20d7309 (the table below) the current reference settles 2.7 to 2.8 us later at the two
slow crossings (iref 15.9 and 15.7 us against 13.1 and 13.0, limit 60 us), and 0 to 1.2 us later
elsewhere; vref's settling moved by -0.2 to +1.2 us, vref/kA by at most 0.1 mV, the phase margin by
at most 0.1 deg and cap's margin inside latch_h by at most 0.6 ns. iref is timed from the
strobe, about 2.5 us before on. The drawn reference's own start-up is in ibias-startup-rail.md.
sleep at ff_wcs gave 0.069 nA; vbat_first at ff_hot_low, tt_high_lowvdd and tt_low_highvdd no
on_h pulse, the flag at most 65 uV, at most 0.038 nA once vdd is up and 0.047 nA before it.

Every one of the 48 hold-mode runs gave its figures, each within the limits of the rows it
serves (the sweep runs without seeds, so signoff itself judges only model_offset_tt there; the
others were read against their limits: trips, hysteresis, wrong flags, strobe to flag, model
less transistors, first hold decision 67.487 to 67.489 us, trimmed trip). The model run
at ss_bcs_high stopped at 117.532 us at the Q2 unit x264 and was run again from t = 0 at reltol
5e-5 (reruns = 1); no other run stopped.

| crossing | trip fall (V) | rise (V) | hysteresis (mV) | decide errors | decide flag (us) | model less transistors (mV) | offset (mV) | trim s | trimmed fall (V) | reruns |
|---|---|---|---|---|---|---|---|---|---|---|
| sf_cold_low | 1.59987 | 1.67835 | 78.48 | 0 | 67.98 | 1.46 | -0.497 | 0 | 1.60000 | 0 |
| sf_cold_high | 1.59994 | 1.67842 | 78.48 | 0 | 67.98 | 1.49 | -0.487 | 0 | 1.59995 | 0 |
| sf_hot_low | 1.60321 | 1.68213 | 78.91 | 0 | 67.98 | 2.96 | -0.341 | 0 | 1.60333 | 0 |
| sf_hot_high | 1.60327 | 1.68220 | 78.92 | 0 | 67.98 | 3.04 | -0.315 | 0 | 1.60332 | 0 |
| fs_cold_low | 1.60004 | 1.67856 | 78.52 | 0 | 67.98 | 1.13 | -0.599 | 0 | 1.60023 | 0 |
| fs_cold_high | 1.60009 | 1.67862 | 78.53 | 0 | 67.98 | 1.25 | -0.563 | 0 | 1.60018 | 0 |
| fs_hot_low | 1.60342 | 1.68198 | 78.55 | 0 | 67.98 | 1.63 | -0.445 | 0 | 1.60361 | 0 |
| fs_hot_high | 1.60346 | 1.68203 | 78.56 | 0 | 67.98 | 1.70 | -0.422 | 0 | 1.60358 | 0 |
| ss_bcs | 1.59993 | 1.67834 | 78.40 | 0 | 67.98 | 1.56 | -0.467 | 0 | 1.59980 | 0 |
| ss_bcs_high | 1.60002 | 1.67844 | 78.42 | 0 | 67.98 | 1.78 | -0.398 | 0 | 1.60025 | 1 |
| ff_wcs_low | 1.60329 | 1.68190 | 78.60 | 0 | 67.98 | 2.39 | -0.178 | 0 | 1.60330 | 0 |
| ff_wcs | 1.60332 | 1.68193 | 78.61 | 0 | 67.98 | 3.46 | -0.050 | 0 | 1.60328 | 0 |

Against 20d7309 the falling trips moved by -0.50 to 0 mV (at most one 0.5 mV step of the window)
and the hysteresis by -0.27 to +0.76 mV; every decide run gave 0 wrong flags and 67.98 us. Every
trim run found code 0 as at e886dad, and the trimmed trip moved by -0.15 to -0.06 mV. The model's offset in place now reads -0.60 to -0.05
mV (+0.06 to +0.16 at e886dad) and its trip lies 1.1 to 3.5 mV above the transistors' (2.8 to
3.1 before), while the transistors' trips stayed put (model-offset-drawn-comparator.md).

### Results at e886dad

`make crossings SWEEP_JOBS=4` at commit e886dad, nominal, bandgap and divider extracted and
reduced, every other block as schematic with ls_up's hold-down on out_h (ls-up-latch-wake.md).
Every one of the 48 hold-mode runs gave its figures and met every row it serves (trip_fall and
its stretch, hysteresis, decide, decide_time, model_trip, model_offset_tt's limit,
dr2_first_hold_decision, trim_trip and trim_trip_half). Before the hold-down the trip bench
stopped at sf_cold_high and ss_bcs before its first decision (DR-21). The model run at sf_hot_low
stopped at 87.031 us at the Q2 unit x264 and was run again from t = 0 at reltol 5e-5, as every
hold-mode bench now does (sim-npn-rerun.md); no other run stopped.

| crossing | trip fall (V) | rise (V) | hysteresis (mV) | decide errors | decide flag (us) | model less transistors (mV) | offset (mV) | trim s | trimmed fall (V) | reruns |
|---|---|---|---|---|---|---|---|---|---|---|
| sf_cold_low | 1.60024 | 1.67833 | 78.08 | 0 | 67.98 | 2.80 | +0.055 | 0 | 1.60015 | 0 |
| sf_cold_high | 1.60031 | 1.67842 | 78.10 | 0 | 67.98 | 2.84 | +0.067 | 0 | 1.60010 | 0 |
| sf_hot_low | 1.60358 | 1.68179 | 78.20 | 0 | 67.98 | 2.96 | +0.107 | 0 | 1.60341 | 1 |
| sf_hot_high | 1.60364 | 1.68186 | 78.21 | 0 | 67.98 | 3.00 | +0.118 | 0 | 1.60339 | 0 |
| fs_cold_low | 1.60040 | 1.67850 | 78.09 | 0 | 67.98 | 2.88 | +0.084 | 0 | 1.60036 | 0 |
| fs_cold_high | 1.60045 | 1.67856 | 78.10 | 0 | 67.98 | 2.98 | +0.114 | 0 | 1.60032 | 0 |
| fs_hot_low | 1.60371 | 1.68193 | 78.21 | 0 | 67.98 | 3.02 | +0.125 | 0 | 1.60367 | 0 |
| fs_hot_high | 1.60375 | 1.68197 | 78.21 | 0 | 67.98 | 3.13 | +0.162 | 0 | 1.60364 | 0 |
| ss_bcs | 1.60032 | 1.67841 | 78.08 | 0 | 67.98 | 2.95 | +0.101 | 0 | 1.59993 | 0 |
| ss_bcs_high | 1.60041 | 1.67851 | 78.09 | 0 | 67.98 | 2.98 | +0.112 | 0 | 1.60038 | 0 |
| ff_wcs_low | 1.60362 | 1.68184 | 78.21 | 0 | 67.98 | 2.86 | +0.075 | 0 | 1.60338 | 0 |
| ff_wcs | 1.60365 | 1.68187 | 78.21 | 0 | 67.98 | 2.93 | +0.098 | 0 | 1.60336 | 0 |

The first hold decision came 67.486 to 67.488 us after hold rose in every trip run. The trimmed
trip lies within 0.5 mV of 1.600 V at 0 C and 3.4 to 3.7 mV above it at 70 C, because the search
runs at 27 C and the predicted trip (vref over tap A's ratio) rises by 3.9 to 4.2 mV from 27 C
to 70 C at these crossings (found_pred_v against window_pred_v in the trim runs).

The trip and decide benches ran again at commit e9483e4, whose hold-mode decks run their
settle and the decide bench's cold samples at xtrtol 7 (`signoff sim sweeps/crossings.toml trip
decide --corner` with the twelve crossings `--samples 0 -j 4`, beside `make trip-seeds`). All
twelve trip runs and eleven decide runs gave the figures of the table above to the printed digit
(hysteresis within 0.3 uV at sf_cold_high and fs_cold_high). The decide run at fs_hot_low
stopped at 79.031 us at the Q2 unit x264, in the approach to the falling window, and its rerun
was cut off by the bench's 12-minute limit with seven other runs on the machine. The trip,
decide and trim benches may now take 30 minutes (bf75d81), and `signoff sim sweeps/crossings.toml
decide --corner fs_hot_low --samples 0`, run at that commit beside CI, stopped at the same
instant, was rerun (reruns = 1) and gave 0 wrong flags, 67.9841 us and hold trips of 1.60198
and 1.68355 V, the figures of e886dad, in 14 minutes (6 to the stop, 8 for the rerun).

At commit 20d7309, whose trip and decide benches find each trip in a hold period of its own
(trip-hold-periods.md), the same command for the trip and decide benches (`signoff sim
sweeps/crossings.toml trip decide --corner` with the twelve crossings `--samples 0 -j 4`, beside
`make trip-seeds`) gave every figure, without a rerun, and met every row. The falling trips lie
within 0.4 mV of the table above (1.59993 to 1.60379 V), the hysteresis within 0.7 mV (77.77 to
78.83 mV), every decide run gave 0 wrong flags and 67.9841 us, and the first hold decision came
67.4866 to 67.4882 us after hold rose. The trip runs counted 21,128 to 22,685 time points.

| crossing | trip fall (V) | rise (V) | hysteresis (mV) | decide hold fall (V) | decide hold rise (V) |
|---|---|---|---|---|---|
| sf_cold_low | 1.60037 | 1.67861 | 78.23 | 1.59865 | 1.67948 |
| sf_cold_high | 1.59994 | 1.67869 | 78.75 | 1.59871 | 1.67955 |
| sf_hot_low | 1.60321 | 1.68190 | 78.68 | 1.60199 | 1.68378 |
| sf_hot_high | 1.60327 | 1.68197 | 78.69 | 1.60204 | 1.68385 |
| fs_cold_low | 1.60054 | 1.67832 | 77.77 | 1.59882 | 1.67970 |
| fs_cold_high | 1.60059 | 1.67837 | 77.77 | 1.59887 | 1.67975 |
| fs_hot_low | 1.60342 | 1.68222 | 78.80 | 1.60219 | 1.68309 |
| fs_hot_high | 1.60346 | 1.68226 | 78.79 | 1.60223 | 1.68313 |
| ss_bcs | 1.59993 | 1.67861 | 78.67 | 1.59871 | 1.67949 |
| ss_bcs_high | 1.60002 | 1.67871 | 78.68 | 1.59880 | 1.67959 |
| ff_wcs_low | 1.60379 | 1.68212 | 78.33 | 1.60206 | 1.68300 |
| ff_wcs | 1.60333 | 1.68217 | 78.83 | 1.60211 | 1.68305 |

The model and trim benches ran at the twelve crossings at 20d7309 as well (`signoff sim
sweeps/crossings.toml model trim --corner` with the twelve crossings `--samples 0 -j 4`, beside
`make trim-seeds`); their decks are those of e886dad, and every figure of the table above came
again to the printed digit. The model run at sf_hot_low stopped and was rerun again (reruns = 1);
no other run stopped.

The target exited with status 1, because at the same commit the stab bench at ss_bcs found the
bandgap's off state as its operating point (stab-extracted-operating-point.md). With the
shifters' states among its nodesets (commit 702b9b0) `signoff sim sweeps/crossings.toml stab
--corner tt,slow_cold,fast_hot,ss_bcs,ff_hot_low,tt_low_highvdd,sf,fs,ff_wcs,ss_cold_low
--samples 0` gives figures everywhere. The other benches of the eight crossings below, run in
the same `make crossings`, met every limit:

| crossing | iref (us) | vref (us) | npn VCE (V) | phase margin (deg) | vref/kA (V) | ramp toggle errors | cap to latch_h (ns) |
|---|---|---|---|---|---|---|---|
| ss_cold_low | 13.1 | 37.8 | 0.658 | 56.8 | 1.5997 | 0 | 514.0 |
| ff_hot_low | 6.2 | 25.0 | 0.545 | 65.9 | 1.6030 | 0 | 514.9 |
| tt_high_lowvdd | 7.1 | 28.7 | 0.672 | not chosen | not chosen | 0 | 514.7 |
| tt_low_highvdd | 7.7 | 33.4 | 0.619 | 57.8 | 1.6000 | 0 | 513.6 |
| sf | 7.2 | 29.9 | 0.658 | 57.7 | 1.5994 | 0 | 513.9 |
| fs | 7.1 | 29.3 | 0.655 | 57.3 | 1.5995 | 0 | 514.0 |
| ss_bcs | 13.0 | 30.8 | 0.650 | 62.1 | 1.6014 | 0 | 514.9 |
| ff_wcs | 6.8 | 32.8 | 0.603 | 57.1 | 1.6041 | 0 | 514.7 |

sleep at ff_wcs gave 0.070 nA, and vbat_first at ff_hot_low, tt_high_lowvdd and tt_low_highvdd
no on_h pulse, the flag at most 61 uV and at most 0.038 nA once vdd is up (0.040 nA before it).

## Earlier results

Every run is nominal, made by `signoff sim sweeps/crossings.toml BENCHES --corner NAME
--samples 0` (what `make crossings` runs). The netlist changed while the runs went on, so each
row says which it used. The rows marked E2, K use the netlist of commit 271fe79 and can be
repeated from it; the others ran on netlists of the days before, which were not all committed:

- S: every block as schematic.
- E1: bandgap and divider extracted (capacitance only), each rhigh unit an element of its own.
- E2: as E1, with the units joined into elements (layout/reduce.py).
- K: ls_up with its keepers (see the note on ls_up's current while vdd is absent).

stab on the schematic uses `--schematic`. The limits are those of the rows that each figure
serves (startup_iref and startup_vref 60 us, npn_vce 1.5 V, stability 45 deg, function 0,
dr1_cap_inside_latch > 0, the dr10_ rows, sleep 1 nA). Every figure below meets its limit, and
the time-outs are under Failures.

| crossing | netlist | iref_us | vref_us | npn_vce_v | pm_deg | trip_v (vref/kA) | ramp errors | cap to latch (ns) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_low | S | 12.6 | 27.4 | 0.658 | 63.0 | 1.6001 | 0 | 515.2 |
| ss_cold_low | E2, K | 12.9 | 37.3 | 0.658 | 56.8 | 1.6001 | 0 | 515.6 |
| ff_hot_low | E1 | 6.2 | 25.5 | 0.545 | time-out (E2, K: 65.9) | 1.6036 | 0 | 513.7 |
| tt_high_lowvdd | E1 | 7.1 | 30.2 | 0.673 | not chosen | not chosen | 0 (ngspice directly) | 513.9 |
| tt_high_lowvdd | E2, K | not rerun | not rerun | not rerun | not chosen | not chosen | 0 | 515.9 |
| tt_low_highvdd | E2, K | 7.6 | 33.0 | 0.619 | 57.8 | 1.6004 | 0 | 513.4 |
| sf | E2 | 7.2 | 30.8 | 0.658 | 57.7 (E2, K) | 1.5997 | 0 | 514.1 |
| fs | E2 | 7.1 | 28.7 | 0.655 | 57.3 (E2, K) | 1.5998 | 0 | 515.0 |
| ss_bcs | E2 | 12.8 | 30.4 | 0.650 | 62.1 (E2, K) | 1.6021 | 0 | 515.7 |
| ff_wcs | E2, K | 6.8 | 33.9 | 0.618 | 57.1 | 1.6042 | 0 | 516.5 |

stab on the schematic (S, K) gives 69.7 deg at ff_hot_low, 63.7 at tt_low_highvdd, 63.6 at sf,
63.4 at fs, 66.7 at ss_bcs and 63.5 at ff_wcs. Both references stay still over the last 50 us
of the startup bench's 256-cycle sample (drift at most 0.01 uV and 0%) at every crossing.
ff_wcs's sleep bench (E2, K) gives 0.070 nA (late window 0.070 nA) against the 1 nA row.

The vbat_first bench (cell up 40 us before vdd, no strobe):

| crossing | netlist | on_h pulses | flag once vdd is up | cell after vdd | cell before vdd |
|---|---|---|---|---|---|
| ff_hot_low | E1 | 0 | 8 uV | 0.039 nA | 42 nA |
| tt_high_lowvdd | E1 | 0 | 66 uV | 0.0014 nA | 5900 nA |
| ff_hot_low | E2, K | 0 | 8 uV | 0.038 nA | 0.040 nA |
| tt_high_lowvdd | E2, K | 0 | 66 uV | 0.0011 nA | 0.0021 nA |
| tt_low_highvdd | E2, K | 0 | 7 uV | 0.0007 nA | 0.002 nA |

## Failures

- Without the keepers, the cell draws current through the on shifter's out_hb buffer while vdd
  is absent, up to 5.9 uA at 2.8 V (tt). The rows asked of the case (no sample, flag 0, sleep
  current once vdd is up) pass at every crossing. The cause and the change, now in
  circuits/ls_up.spice, are in the note on ls_up's current while vdd is absent. With the keepers
  the cell draws at most 0.070 nA before vdd (table above, and 0.0016, 0.0012 and 0.070 nA at
  tt, slow_cold and fast_hot), and the case stands as the row dr10_novdd_current (1 nA) at those
  three corners.
- stab first gave no figure on the extracted core at six crossings. At sf, fs, ss_bcs, ff_wcs
  and tt_low_highvdd (E2) the operating point after the nodesets was not the transient's, and the
  bench stopped, as it should. At ff_hot_low (E1) the operating point fell back to a transient
  one and the run timed out at 10 minutes. On the schematic the same crossings gave 63.4 to
  69.7 deg, so the loop itself was sound. Once benches/stab.sp set nodesets on the start-up's
  inner nets as well (the note on stab's operating point on the extracted core), every crossing
  ran on E2 with K: 56.8 to 65.9 deg, the pm_deg column above (`signoff sim
  sweeps/crossings.toml stab --corner ff_hot_low,tt_low_highvdd,sf,fs,ss_bcs,ff_wcs,ss_cold_low
  --samples 0 -j 2`).
- The ramp at tt_high_lowvdd on E1 timed out inside signoff at 12 minutes. The same deck and
  cells, run by ngspice directly, took 11.9 CPU-minutes and passed. The ramp at ff_hot_low (E1)
  took 11.3 minutes. On E2 every ramp took 2.4 to 3.4 minutes, ss_bcs with vdd 1.08 V among
  them, and tt_high_lowvdd took 2.6 minutes, so the cost most likely came with the unjoined
  rhigh units (the machine was also more loaded then), not with the crossing.

## Not run

stab and vref at tt_high_lowvdd were not chosen, since the bandgap runs from the switched cell
and vdd does not reach it, so tt and fast_hot bracket it at 2.8 V. charge was run nowhere, and
no crossing was run with mismatch.
