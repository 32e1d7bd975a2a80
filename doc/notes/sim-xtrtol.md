# Simulation: xtrtol 7 on the whole-circuit benches

A deck that holds XSPICE devices (the sequencer runs through d_cosim) gets trtol 1 for the
whole circuit, because ngspice lowers it for all devices once such parts are present. The
option xtrtol=7 gives the analog devices the default of 7 again. Since e886dad the ramp,
startup, charge, sleep and model benches carry `.options xtrtol=7` in their own decks. The trip
and decide benches take it only where their decks have no hold-mode latch edge (the last section),
the trim and vbat_first benches do not take it, and the stability deck holds no XSPICE device.

The option was compared twice, at 8f16dc4 (first comparison, below) and at cb9e78b (second
comparison, at the end). Each figure is held to the criteria listed with the first comparison. A bench takes
the option only if its figures met them at tt and slow_cold and its runs went through with it.
The reasons a bench was left out are given with the second comparison.

## First comparison, at 8f16dc4

Both sets of runs were made at commit 8f16dc4, with and without xtrtol=7 in the
configuration's [spice] options (`method=gear reltol=1e-4 cshunt=1e-15` otherwise):

- `signoff sim signoff/kosdip.toml ramp trip decide startup stab charge sleep vbat_first model --corner tt,slow_cold --samples 0 -j 3`
- `signoff sim signoff/kosdip.toml trip model --corner tt --samples 2 -j 3`, for samples 1 and 2
  of the trip and model benches beside a second nominal run

Three ngspice runs went side by side, one thread each, on a machine that was running other
work as well. The times below are therefore wall times under that load. A run's time is taken
from the moment its deck is written to its last output. Time points are the data rows that the
log prints. The trip and model logs print none. For those benches the rows of the written
table (hold.dat, and the transient's model.dat) are counted, which agree with the logs
wherever both exist.

### The model bench's stop

With the option, the model bench at tt stops at 93.035 us with "Timestep too small ... trouble
with xafe.xbg.x264", an npn13G2 unit on nq2 in the extracted bandgap (a Q2 unit). The second
nominal run stopped at the same time and unit. The stop comes 35 ns after the clock's falling
edge at 93.0 us, while the cell rises to the falling window's top and just before latch_h
falls. Without the option, latch_h falls between 93.036 and 93.050 us and vbat_sw dips by
15 mV. The stops seen with reltol 1e-3 at the Q1 units came at the same point of the clock
cycle (see sim-npn-timestep.md). The model bench at slow_cold and at tt samples 1 and 2 ran
through.

The bench reports "the window does not start 12 mV above the model's trip" and not the
simulator's message, because the control script goes on after the aborted transient. The stop
is only in model.err. The command still exits with 1 and the row fails.

### Criteria

Each figure is held to a criterion of its own:

| figure | criterion |
|---|---|
| trips, predicted trips, hysteresis, cell voltages at a decision | 0.5 mV |
| counts (errors, sets, clears, flags, pulses, decisions) | equal |
| times taken from clock edges (first decision, flag, busy, decide's times, cap to latch_h) | 5 ns |
| start-up settling times | 100 ns, the bench's largest step |
| vref and its drift | 10 uV and 1 uV |
| cell currents in sleep and before vdd | 1 pA, the order of the simulator's own currents |
| peaks of vbat_sw and of the flag | 10 uV, the error of reading a peak from its points |
| charge per sample, reference current | 0.1% |
| clocked offset | 0.17 mV, half the search's last step |
| vref at the model's prediction | 0.15 mV (0.5 mV at the cell) |
| noise figures, wrong-decision probability | 1% |

### Figures at tt and slow_cold without mismatch

"Without" and "with" refer to xtrtol=7. The last column is the largest difference over both
corners.

#### ramp

| figure | tt without | tt with | slow_cold without | slow_cold with | largest difference |
|---|---|---|---|---|---|
| toggle_errors | 0 | 0 | 0 | 0 | 0 |
| sets | 1 | 1 | 1 | 1 | 0 |
| clears | 1 | 1 | 1 | 1 | 0 |
| first_flag | 1 | 1 | 1 | 1 | 0 |
| flag_sequence | 110001 | 110001 | 110001 | 110001 | 0 |
| cap_to_latch_ns | 514.061 | 514.046 | 515.758 | 515.743 | 0.015 ns |

#### trip

| figure | tt without | tt with | slow_cold without | slow_cold with | largest difference |
|---|---|---|---|---|---|
| fall_v | 1.59924 | 1.59924 | 1.60199 | 1.60199 | below 10 uV |
| rise_v | 1.68159 | 1.68159 | 1.68446 | 1.68446 | below 10 uV |
| hyst_mv | 82.343 | 82.343 | 82.4635 | 82.4635 | below 1 uV |
| first_decision_us | 67.4868 | 67.4868 | 67.4882 | 67.4882 | below 0.1 ns |
| pred_fall_v | 1.59997 | 1.59997 | 1.60272 | 1.60272 | below 10 uV |
| pred_rise_v | 1.67996 | 1.67996 | 1.68283 | 1.68283 | below 10 uV |
| step_mv | 0.5 | 0.5 | 0.500001 | 0.5 | 1 nV |

#### decide

The four times are printed in seconds and are given here in us.

| figure | tt without | tt with | slow_cold without | slow_cold with | largest difference |
|---|---|---|---|---|---|
| t_set (us) | 120.0071 | 120.0071 | 122.0084 | 122.0078 | 0.6 ns |
| t_clear (us) | 172.0053 | 172.0053 | 174.0069 | 174.0054 | 1.5 ns |
| t_latch_set (us) | 119.5090 | 119.5090 | 121.5100 | 121.5098 | 0.2 ns |
| t_latch_clear (us) | 171.5089 | 171.5089 | 173.5100 | 173.5102 | 0.2 ns |
| v_set | 1.598016 | 1.598016 | 1.599765 | 1.599765 | below 1 uV |
| v_set_before | 1.599016 | 1.599016 | 1.600765 | 1.600765 | below 1 uV |
| v_clear | 1.683711 | 1.683711 | 1.686581 | 1.686581 | below 1 uV |
| v_clear_before | 1.682711 | 1.682711 | 1.685580 | 1.685581 | 1 uV |
| errors | 0 | 0 | 0 | 0 | 0 |
| flag_us | 67.9841 | 67.9841 | 67.9841 | 67.9841 | below 0.1 ns |
| hold_fall_v | 1.59852 | 1.59852 | 1.60026 | 1.60026 | below 10 uV |
| hold_rise_v | 1.68321 | 1.68321 | 1.68608 | 1.68608 | below 10 uV |

#### startup

| figure | tt without | tt with | slow_cold without | slow_cold with | largest difference |
|---|---|---|---|---|---|
| iref_us | 7.10115 | 7.09038 | 12.9012 | 12.9187 | 17.5 ns |
| vref_us | 29.5882 | 29.5897 | 44.7049 | 44.7135 | 8.6 ns |
| iref_na | 195.997 | 195.997 | 163.248 | 163.248 | below 0.001 nA |
| vref_v | 0.499734 | 0.499734 | 0.500746 | 0.500746 | below 1 uV |
| npn_vce_v | 0.656281 | 0.656283 | 0.666078 | 0.666078 | 2 uV |
| vref_drift_uv | 0 | 0 | 0 | 0.01 | 0.01 uV |
| iref_drift_pct | 0 | 0 | 0 | 0 | 0 |

#### stab

The option does not act on the stability deck, which holds no XSPICE device. Its figures and
time points are the same with and without it.

| figure | tt | slow_cold |
|---|---|---|
| gdc_db | 68.30548 | 64.51755 |
| fu_hz | 45362.08 | 46774.40 |
| phu | -122.5024 | -127.6540 |
| pm_deg | 57.4976 | 52.346 |
| g180_db | -12.53886 | -10.56401 |

#### charge

| figure | tt without | tt with | slow_cold without | slow_cold with | largest difference |
|---|---|---|---|---|---|
| per_sample_nc | 0.239342 | 0.239330 | 0.156329 | 0.156315 | 0.009% |
| busy_us | 68.2037 | 68.2041 | 68.2039 | 68.2041 | 0.4 ns |

#### sleep

| figure | tt without | tt with | slow_cold without | slow_cold with | largest difference |
|---|---|---|---|---|---|
| ibat_na | 0.00178831 | 0.00178283 | 0.00116748 | 0.00116598 | 5.5 fA |
| ibat_late_na | 0.00141406 | 0.00140640 | 0.000828895 | 0.000828489 | 7.7 fA |

#### vbat_first

| figure | tt without | tt with | slow_cold without | slow_cold with | largest difference |
|---|---|---|---|---|---|
| spurious_on | 0 | 0 | 0 | 0 | 0 |
| vbat_sw_max_v | 0.00530983 | 0.00524097 | 0.00479223 | 0.00471615 | 76 uV (1.6%) |
| flag_v | 0.000020045 | 0.000537917 | 0.000083354 | 0.000529579 | 0.52 mV |
| ibat_na | 0.000622922 | 0.000621144 | 0.0000812402 | 0.0000809460 | 1.8 fA |
| ibat_late_na | 0.000615842 | 0.000613837 | 0.0000765217 | 0.0000762969 | 2.0 fA |
| ibat_novdd_na | 0.00159418 | 0.00159284 | 0.00124193 | 0.00124148 | 1.3 fA |

Two figures moved by more than their resolution. vbat_sw_max_v is the peak of a 5 mV bump on
the switched rail, 0.48 us (tt) and 0.76 us (slow_cold) after the cell starts to rise. With the
option the whole bump is computed 40 to 75 uV lower. A parabola through the three highest points gives the same
difference, which places it in the waveform and not in the spacing of the points (3 ns
without the option, 6 to 13 ns with it). This figure has no row.

flag_v is the highest flag level once vdd is up. In all four runs it is the rebound after a
kick of -7 to -9 mV that lasts about 1 ns, at 42.203 us, when rst_n is released. The kick has
the same depth with and without the option, but its rebound grows from 0.02 and 0.08 mV to
0.54 and 0.53 mV, with 20 or 21 time points in its 10 ns against 32. The row dr10_flag_low
holds this figure under 0.3 V.

#### model

The tt run with the option stopped (see above) and gave no figures.

| figure | tt without | tt with | slow_cold without | slow_cold with | largest difference |
|---|---|---|---|---|---|
| trip_error_mv | 1.74403 | none | 2.85177 | 2.82634 | 0.025 mV |
| model_fall_v | 1.60022 | none | 1.60304 | 1.60302 | 0.02 mV |
| transistor_fall_v | 1.59848 | none | 1.60019 | 1.60019 | below 10 uV |
| model_rise_v | 1.68023 | none | 1.68316 | 1.68313 | 0.03 mV |
| vref_v | 0.499869 | none | 0.500756 | 0.500756 | below 1 uV |
| ratio_a | 0.312335 | none | 0.312358 | 0.312358 | below 1e-6 |
| ratio_b | 0.297463 | none | 0.297489 | 0.297489 | below 1e-6 |
| offset_mv | -0.0630127 | none | -0.0339563 | -0.0414064 | 0.0075 mV |
| inputs_vbat_v | 1.59887 | none | 1.60550 | 1.60554 | 0.04 mV |
| vref_predict_v | 0.499469 | none | 0.501496 | 0.501509 | 13 uV |
| predicted_v | 1.59914 | none | 1.60571 | 1.60576 | 0.05 mV |
| noise_uv | 381.615 | none | 426.982 | 426.974 | 0.002% |
| noise_cell_mv | 1.22181 | none | 1.36697 | 1.36694 | 0.002% |
| tap_noise_nv | 91.4486 | none | 100.39 | 100.39 | 0 |
| vref_noise_nv | 1484.52 | none | 1600.54 | 1600.54 | 0 |
| wrong_decision_10mv | 1.36642e-16 | none | 1.28241e-13 | 1.28104e-13 | 0.1% |
| decisions | 25 | none | 26 | 26 | 0 |
| run_s | 70.9 | none | 71.3 | 54.7 | wall time, not compared |

### Figures at tt, samples 1 and 2

The trip figures of both samples were the same to the printed digit with and without the
option. The model bench ran through in both samples.

| bench | figure | sample 1 without | sample 1 with | sample 2 without | sample 2 with |
|---|---|---|---|---|---|
| trip | fall_v | 1.59817 | 1.59817 | 1.59347 | 1.59347 |
| trip | rise_v | 1.68004 | 1.68004 | 1.67585 | 1.67585 |
| trip | hyst_mv | 81.863 | 81.863 | 82.373 | 82.373 |
| trip | first_decision_us | 67.4867 | 67.4867 | 67.4867 | 67.4867 |
| model | trip_error_mv | 2.75272 | 2.72002 | 2.86666 | 2.84100 |
| model | transistor_fall_v | 1.59670 | 1.59670 | 1.59204 | 1.59204 |
| model | model_fall_v | 1.59945 | 1.59942 | 1.59491 | 1.59488 |
| model | offset_mv | -0.290215 | -0.300288 | -0.371304 | -0.379317 |
| model | noise_uv | 390.419 | 390.412 | 371.914 | 371.907 |
| model | decisions | 26 | 26 | 26 | 26 |
| model | run_s | 83.7 | 54.4 | 92.7 | 58.4 |

The other model figures moved by at most 40 uV at the cell (model_rise_v) and 0.002% in noise.

### Times and time points

Times are wall times with three runs side by side. The decide bench's points are the sum of
its four transients.

| bench | corner | time without (s) | time with (s) | points without | points with |
|---|---|---|---|---|---|
| ramp | tt | 119 | 83 | 30,991 | 22,657 |
| ramp | slow_cold | 120 | 86 | 31,031 | 22,684 |
| trip | tt | 162 | 105 | 34,407 | 20,225 |
| trip | slow_cold | 164 | 102 | 34,382 | 20,172 |
| decide | tt | 199 | 136 | 19,207 | 13,521 |
| decide | slow_cold | 207 | 133 | 19,269 | 13,558 |
| startup | tt | 46 | 37 | 12,637 | 10,065 |
| startup | slow_cold | 42 | 32 | 12,857 | 10,084 |
| stab | tt | 9 | 8 | 3,233 | 3,233 |
| stab | slow_cold | 9 | 9 | 3,172 | 3,172 |
| charge | tt | 30 | 28 | 9,888 | 8,312 |
| charge | slow_cold | 38 | 24 | 9,874 | 8,299 |
| sleep | tt | 62 | 45 | 19,672 | 15,764 |
| sleep | slow_cold | 65 | 46 | 19,735 | 15,788 |
| vbat_first | tt | 66 | 53 | 21,089 | 17,858 |
| vbat_first | slow_cold | 58 | 53 | 20,973 | 17,859 |
| model | tt | 71 | 29, stopped | 15,633 | 5,866, stopped |
| model | slow_cold | 72 | 55 | 16,080 | 9,739 |

Leaving out the model bench, the runs took 979 s with the option against 1395 s without it,
30% less. The trip bench had 41% fewer time points and the decide bench 30% fewer.

### Decision at 8f16dc4

The configuration kept `method=gear reltol=1e-4 cshunt=1e-15` without xtrtol. With the option,
the model bench at tt without mismatch stops at a Q2 unit and model_offset_tt is left with no
run. The trips and the decisions held their criteria. flag_v and vbat_sw_max_v moved beyond
their resolution, though far from any limit. The time saved is about 30%. The option can be
judged again once the npn13G2 stops near the latch's falling edge are understood, and the
vbat_sw peak on the cell's rise is then worth a second look.

## Second comparison, at cb9e78b

The trip and decide benches were commands by then, and every hold-mode bench reran a stopped
run from t = 0 with reltol 5e-5 (doc/notes/sim-npn-rerun.md). The runs without the option are
`signoff sim signoff/kosdip.toml ramp trip decide startup charge sleep vbat_first model --corner
tt,slow_cold --samples 0` at cb9e78b, and the trim bench's `signoff sim sweeps/trim.toml trim
--corner tt,slow_cold --samples 0`. The runs with it are the same with xtrtol=7 added to the
configuration's [spice] options, so that their reruns kept it. Up to ten ngspice runs shared
the 8 cores, so the times are wall times under load.

| bench | figure | tt without | tt with | slow_cold without | slow_cold with |
|---|---|---|---|---|---|
| ramp | toggle_errors, sets, clears, flag_sequence | 0, 1, 1, 110001 | the same | 0, 1, 1, 110001 | the same |
| ramp | cap_to_latch_ns | 514.061 | 514.046 | 515.751 | 515.741 |
| startup | iref_us | 7.10029 | 7.08757 | 13.0471 | 13.0597 |
| startup | vref_us | 29.5923 | 29.5945 | 44.7691 | 44.7756 |
| startup | vref_v, iref_na, drifts | 0.499734, 195.997, 0, 0 | the same | 0.500746, 163.248, 0, 0 | the same |
| charge | per_sample_nc | 0.219438 | 0.219422 | 0.146495 | 0.146490 |
| charge | busy_us | 68.2041 | 68.2041 | 68.2031 | 68.2041 |
| sleep | ibat_na | 0.00178837 | 0.00178282 | 0.00116762 | 0.00116605 |
| sleep | ibat_late_na | 0.00141409 | 0.00140647 | 0.000829007 | 0.000828537 |
| vbat_first | vbat_sw_max_v | 0.00524671 | 0.00517951 | 0.00472696 | 0.00465509 |
| vbat_first | flag_v | 0.0000103594 | 0.000537917 | 0.0000925092 | 0.000529579 |
| vbat_first | ibat_na, ibat_late_na, ibat_novdd_na | 0.000623, 0.000616, 0.001612 | within 2 fA | 0.0000811, 0.0000764, 0.001345 | within 3 fA |
| model | trip_error_mv | 2.80662 | 2.78288 | 2.90934 | 2.88494 |
| model | transistor_fall_v | 1.59716 | 1.59716 | 1.59996 | 1.59996 |
| model | offset_mv | -0.0434 | -0.0507 | -0.0126 | -0.0197 |
| model | vref_predict_v | 0.499468 | 0.499467 | 0.501513 | 0.501526 |
| model | noise_uv | 380.762 | 380.758 | 425.520 | 425.514 |
| trip | fall_v | 1.59891 | stopped | 1.60173 | 1.60123 |
| trip | rise_v, hyst_mv | 1.67692, 78.003 | stopped | 1.68036, 78.6235 | 1.68036, 79.1235 |
| decide | errors, flag_us | 0, 67.9841 | stopped | 0, 67.9841 | the same |
| decide | hold_fall_v, hold_rise_v | 1.59719, 1.67854 | stopped | 1.60000, 1.68148 | the same |
| trim | trim_code, fall_v | 0, 1.59875 | 0, 1.59875 after a rerun | 0, 1.60126 | the same |

The model's other figures moved by at most 40 uV at the cell and 0.1% in the wrong-decision
chance. The trim bench's other figures were equal to the printed digit.

With the option, the trip and decide runs at tt stopped at 85.034 us at the Q2 unit x264, in
the falling window, and their reruns, which kept the option, stopped again at 175.03 and 139.03
us. The trim run at tt stopped and its rerun went through. A run of the trip deck at tt with
xtrtol 7 and abstol 1e-13 went through with the figures of the run without the option, and seed
12 with the same two settings stopped at 123.03 us. In a later set with the option in the trip
and decide decks only, decide at tt seed 1 stopped at 105.04 us, before that set was stopped to
free the machine for the runs of e886dad.

| bench | tt without (s) | tt with (s) | slow_cold without (s) | slow_cold with (s) |
|---|---|---|---|---|
| ramp | 171 | 124 | 168 | 131 |
| startup | 67 | 42 | 64 | 46 |
| charge | 44 | 32 | 44 | 43 |
| sleep | 79 | 82 | 104 | 83 |
| vbat_first | 89 | 75 | 78 | 85 |
| model | 118 | 72 | 112 | 70 |
| trip | 232 | 173, stopped | 240 | 159 |
| decide | 320 | 135, stopped | 325 | 208 |
| trim | 208 | 252, with a rerun | 200 | 114 |

The trip run at slow_cold counted 34,826 accepted and 11,333 rejected time points without the
option and 20,713 and 5,877 with it.

### Decision at cb9e78b

- ramp, startup, charge, sleep: every figure within its criterion at both corners; they take
  the option.
- model: its runs went through at both corners, and every figure held its criterion (the clocked
  offset moved by 7 uV against 0.17 mV); it takes the option.
- vbat_first: the flag's rebound after the reset's release grew from 10 and 93 uV to 0.53 mV, and
  the peak of vbat_sw moved by 67 and 72 uV, against 10 uV; it stays without the option.
- trip and decide: the runs at tt stopped, twice with the option kept in the rerun, and at
  slow_cold the falling trip moved by one decision step (0.50 mV). Of the five hold-mode runs at
  tt that ended with the option, four stopped (trip, decide, trim, decide seed 1) and the model
  ran through. A rerun costs about 1.2 times a run without the option (seed 12 at reltol 5e-5),
  so at that rate the option costs more than it saves; they stay without it.
- trim: its run at tt did not go through with the option, so it stays without it.

## The hold-mode decks' quiet parts, at 7491e23

The stops with the option came in the hold-mode windows, 7 to 35 ns after a latch edge. Two
parts of those decks have no such edge, or only one: the settle before the first hold decision
(0 to 68.8 us) and the decide bench's four cold samples. ngspice takes `option xtrtol=...` from
the control script for the next transient or resume, so hold_windows.spice now runs the settle
with xtrtol 7 and the windows with 1, and decide.sp runs its cold samples with 7. A rerun after a
stop leaves both lines out.

`signoff sim signoff/kosdip.toml trip decide --corner tt,slow_cold --samples 2` with the change
gave every figure of the trip and decide benches (trips, predicted trips, hysteresis, first
decision, wrong flags, strobe to flag, hold trips) equal to the printed digit to those of CI's
run of 7491e23 on the same four seeds. A trip run counted 33,225 to 33,828 accepted time points
against 34,225 at tt seed 1 before, 2 to 3% fewer, since the windows hold most of them. A cold
sample of the decide bench counted 3,400 to 3,418 against 4,709 to 4,818 in the twelve runs of
`make crossings` at e886dad, about 28% fewer.

At the twelve hold-mode crossings the trip and decide figures at e9483e4 again equalled those of
e886dad, but the decide run at fs_hot_low stopped at 79.031 us, 10 us into the windows, where it
had run through before, and was rerun (doc/notes/crossings.md). The settle's state moves the
windows' numerical path, so it can move a stop onto a run; the rerun covers it.
