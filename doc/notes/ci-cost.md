# CI's cost

.ci/run prints the CPU time of every process that `make test` waited for (user and system,
from the shell's `times`), against a budget of 180 CPU-minutes and a target of 165 measured
alone. Each run below was a clean clone with ../shared beside it and an empty HOME, alone on
the machine's 8 cores. The CPU-minutes of a bench are the sums, over its run folders, of the
time from a folder's first file to its last. Each ngspice run is one thread and CI ran at
most 8 at a time, so a folder's time is close to that run's CPU time.

## The same work, read slower

The trip run at tt without mismatch did the same work in CI's run of 702b9b0 as the record
taken at 5601d0d, and took 28% longer.

| trip run at tt, no mismatch | 5601d0d (architecture, stage 5) | 702b9b0 |
|---|---|---|
| time points, accepted and rejected | 45,632 | 45,271 (34,217 and 11,054) |
| iterations | about 3.2 a point | 144,993 (3.2 a point) |
| device loading | 140 s | 183 s |
| transient analysis | 176 s | 226 s |

Every run read about as much slower, so the whole of CI is compared below bench by bench and
not only in total. The machine's speed is not under the project's control. The budget has to
hold on a slow day, so the cuts below are judged by what CI printed here.

## CI's run of 702b9b0, with the trim bench

35 min 39 s and 227.5 CPU-minutes, over the budget. The kosdip configuration failed on one
item, startup_vref_still, where signoff took a drift of 0.01 uV (with xtrtol) for a figure
without its unit's prefix; the bench now lists it as printed. kosdip_core passed.

| bench | runs | CPU-minutes | at 5601d0d |
|---|---|---|---|
| trip | 18 | 69.9 | 55.8 |
| decide | 9 | 41.9 | 35.7 |
| trim | 9 | 34.7 | not in CI |
| model (xtrtol) | 10 | 13.4 | 18.4 |
| startup (xtrtol) | 12 | 10.0 | 8.6 |
| ramp (xtrtol) | 3 | 5.9 | 6.0 |
| sleep, vbat_first, charge (xtrtol but vbat_first), stab | 12 | 10.0 | 8.7 |
| flow, logic, reset | 6 | 5.2 | 1.3 |
| kosdip's faults (model, startup, logic) | 3 | under 1 | |
| kosdip_core: core, trim_dc | 24 | 23.2 | about 25 with the faults, builds and tests |
| kosdip_core's fault trim_gates_swapped (every trim_step run again) | 9 | 13.5 | |

The folders add up to 228 minutes, a little above the printed total, because a folder's time
also holds the run's waits for the machine. Builds, extraction, DRC, LVS and the tests are not
in the table.

xtrtol took the model bench's runs down by a third, but the machine's pace put the ramp and
startup benches back where they were, and the trip and decide benches, which do not take the
option (doc/notes/sim-xtrtol.md), read 25% and 17% more. Without the trim bench the run would
still have come to about 193 CPU-minutes.

## CI's run of 7491e23, without the trim bench

25 min 33 s and 169.5 CPU-minutes, both configurations SIGNOFF PASS. The trim bench and its rows
were back in sweeps/trim.toml. dr2_first_hold_decision now runs on the trip rows' five seeds a
corner, so the trip bench has no nominal runs, and the fault trim_gates_swapped aims at the
one-run row trim_step_tt instead of trim_step's nine runs.

| bench | runs | CPU-minutes |
|---|---|---|
| trip | 15 | 62.9 |
| decide | 9 | 46.3 |
| model (xtrtol) | 10 | 12.0 |
| startup (xtrtol) | 12 | 8.8 |
| ramp (xtrtol) | 3 | 5.3 |
| sleep, vbat_first, charge, stab | 12 | 9.6 |
| flow, logic, reset | 6 | 5.1 |
| kosdip's faults (model, startup, logic) | 3 | 2.0 |
| kosdip_core: core, trim_dc | 25 | 18.8 |
| kosdip_core's fault trim_gates_swapped | 1 | 1.3 |

A trip run took 4.2 minutes against 3.9 in the run before and 3.1 at 5601d0d, for the same
points (tt seed 1: 34,225 accepted and 11,117 rejected, 212 s of loading in 263 s). The hold-mode
benches took two thirds of the total.

## CI's run of e9483e4

22 min 58 s and 149.0 CPU-minutes, both configurations SIGNOFF PASS, with the hold-mode decks'
settle and decide's cold samples at xtrtol 7 (doc/notes/sim-xtrtol.md).

| bench | runs | CPU-minutes |
|---|---|---|
| trip | 15 | 57.4 |
| decide | 9 | 33.7 |
| model (xtrtol) | 10 | 11.2 |
| startup (xtrtol) | 12 | 8.7 |
| ramp (xtrtol) | 3 | 5.2 |
| sleep, vbat_first, charge, stab | 12 | 8.4 |
| flow, logic, reset | 6 | 4.8 |
| kosdip's faults (model, startup, logic) | 3 | 1.9 |
| kosdip_core: core, trim_dc | 25 | 18.5 |
| kosdip_core's fault trim_gates_swapped | 1 | 1.2 |

A decide run took 3.7 minutes against 5.1 in the run before, and a trip run 3.8 against 4.2,
of which the machine's pace takes some share: tt seed 1 counted 33,328 accepted and 10,949
rejected time points (34,225 and 11,117 before), with 186 s of loading in 230 s.

## CI's run of bf75d81, not alone

bf75d81 differs from e9483e4 only in the trip, decide and trim benches' time-outs. Its CI run had
one decide run of `make crossings` beside it for its first 14 minutes, and printed 30 min 11 s
and 187.9 CPU-minutes, over the budget, with both configurations SIGNOFF PASS. That run does not
measure the budget, since the extra run slowed every other; a run of the final commit alone is
still owed.

## CI's run of e340640 on CI's own machine

e340640 differs from bf75d81 only in this note. The project's CI ran it in 33 min 15 s and
printed 220.3 CPU-minutes, over the budget, with both configurations SIGNOFF PASS. Its kosdip
spec step took 1452 s against 985 s in the run of e9483e4 here, so CI's machine read the same
work about 1.5 times slower than this one had a day before. This machine was slower on the day
too: the trip deck of e9483e4 at tt seed 1, run again alone on 2026-12-23, took 308 s against 230
s in that CI run. The budget has to hold on such a machine, so the benches were cut further.

## CI's run of cd3462e, failed

The hold-mode windows in two hold periods (doc/notes/trip-hold-periods.md) and KLU on the core
benches (doc/notes/sim-klu-core.md). kosdip failed: at slow_cold seeds 2, 3 and 4 the trip and
decide decks stopped with the cell outside the window's start (the prediction read too early),
so five rows had runs without a value. kosdip_core passed, its spec step in 67 s against 202 s.
The run printed 14 min 37 s and 95.7 CPU-minutes; with five hold-mode runs stopped early it is
not a measure of the whole.

| bench | runs | CPU-minutes | e9483e4 |
|---|---|---|---|
| trip, of which 3 stopped at 68.8 us | 15 | 28.6 | 57.4 |
| decide, of which 2 stopped at 68.8 us | 9 | 19.6 | 33.7 |
| model | 10 | 13.5 | 11.2 |
| startup | 12 | 8.8 | 8.7 |
| ramp | 3 | 5.5 | 5.2 |
| sleep, vbat_first, charge, stab | 12 | 9.1 | 8.4 |
| kosdip_core: core (KLU) | 15 | 2.0 | 4.6 |
| kosdip_core: trim_dc (KLU) | 10 | 4.2 | 13.9 |

## CI's run of 20d7309

17 min 32 s and 116.1 CPU-minutes, both configurations SIGNOFF PASS: the hold-mode windows in
two hold periods with the move read at 50 us (doc/notes/trip-hold-periods.md), and KLU on the
core benches (doc/notes/sim-klu-core.md). Every trip moved by -0.39 to +0.34 mV from the run of
e9483e4 on the same dies, less than one fine step, and every other figure of both
configurations is equal to the printed digit.

| bench | runs | CPU-minutes | e9483e4 |
|---|---|---|---|
| trip | 15 | 38.4 | 57.4 |
| decide | 9 | 29.6 | 33.7 |
| model | 10 | 11.6 | 11.2 |
| startup | 12 | 8.0 | 8.7 |
| ramp | 3 | 5.3 | 5.2 |
| sleep, vbat_first, charge, stab | 12 | 10.0 | 8.4 |
| flow, logic, reset | 3 | 1.4 | 1.3 by the same count of folders |
| kosdip's faults (model, startup, logic) | 3 | 1.9 | 1.9 |
| kosdip_core: core (KLU) | 15 | 2.2 | 4.6 |
| kosdip_core: trim_dc (KLU) | 10 | 6.3 | 13.9 |
| kosdip_core's faults | 2 | 0.7 | 1.2 |

A trip run counted 18,739 to 26,864 accepted time points (22,490 on average) against 32,833 to
33,886 before; its windows now start 9 mV above the falling prediction and 2 mV below the rising
trip that the falling one points to, so a run costs more the further its falling trip lies below
the prediction. A decide run spends about 80 s on its four cold samples and 93 to 133 s on its
windows (14,527 to 18,343 points against 27,276 at tt seed 1 before).

## CI's run of f25673e

f25673e differs from 20d7309 only in docs, model/draws.py and the sweep that runs it. 13 min 52 s
and 90.9 CPU-minutes, both configurations SIGNOFF PASS, every figure of kosdip equal to the run
of 20d7309 to the printed digit. trip 29.0, decide 21.2 and model 10.2 CPU-minutes: the same
work read about a quarter faster than an hour and a half before, on the same machine, so the
runs above are compared bench by bench and not by their totals alone.

## CI's runs of 4891f69 and a5fd3ca

4891f69 changed post.py alone (a falling toggle counts up to 14 mV above the prediction): 15 min
25 s and 101.6 CPU-minutes, both configurations SIGNOFF PASS, every figure of kosdip equal to the
run of 20d7309. a5fd3ca times the second hold period's first latch edge 66 us after its first
rising clock edge (it was 67): 18 min 18 s and 121.8 CPU-minutes on a fresh clone without the
shared folder beside it (the lock step N/A), both SIGNOFF PASS, no rerun. Every figure equals
4891f69's but the hysteresis, which moved by up to 0.3 mV (tt 77.25 to 79.18, slow_cold 77.99 to
80.00, fast_hot 77.12 to 79.25 mV). f25673e and 4891f69 ran the very simulations of 20d7309 and
a5fd3ca nearly the same ones, so most of the spread from 90.9 to 121.8 is the machine's.

## The comparator and ibias drawn

Each whole-circuit bench of CI at tt without mismatch (`signoff sim signoff/kosdip.toml ramp trip
decide startup stab charge sleep model vbat_first --corner tt --samples 0 -j 3`), wall seconds a
run (each run is one thread), with both blocks as schematics, with ibias drawn (at 781bf80), and
with both drawn (at e81be9b). The first two ran side by side with a layout helper beside them
(eight runs at once), the third with three runs at once, so the third column reads faster for
the load alone; ngspice's own load and transient times of the trip run tell the same.

| bench | schematics | ibias drawn | both drawn |
|---|---|---|---|
| ramp | 139 | 135 | 114 |
| trip | 179 | 189 | 123 |
| decide | 232 | 229 | 96 |
| startup | 49 | 52 | 47 |
| stab | 13 | 13 | 12 |
| charge | 41 | 40 | 30 |
| sleep | 81 | 93 | 59 |
| model | 83 | 76 | 69 |
| vbat_first | 95 | 105 | 73 |
| total | 912 | 932 | 623 |

Side by side, ibias drawn cost 2% more (within the spread of two runs of one deck). After
layout/reduce.py the comparator and ibias are 30 and 34 MOS devices, as many as their schematics,
with 75 and 44 capacitors, against the reduced core's 159 devices and 1,290 capacitors, so
no reduction beyond reduce.py's was needed.
The trip run's time points (22,212, 22,185 and 22,271) and iterations moved by under 1%. CI's
own figure for these commits is in the run below.

## CI's run of 5de2377, the comparator and ibias drawn

20 min 14 s and 124.9 CPU-minutes, alone on the machine, all four configurations SIGNOFF PASS:
the comparator and ibias drawn and extracted in every whole-circuit bench, their own
configurations, and the two schematic faults rebuilding their block (`make reduced` in the
planted copy). Minutes a bench are the wall time of its run folders (each run one thread),
against CI's run of 20d7309.

| bench | runs | CPU-minutes | 20d7309 |
|---|---|---|---|
| trip | 15 | 37.9 | 38.4 |
| decide | 9 | 29.3 | 29.6 |
| model | 10 | 14.0 | 11.6 |
| startup | 12 | 9.7 | 8.0 |
| ramp | 3 | 5.8 | 5.3 |
| sleep, vbat_first, charge, stab | 12 | 10.6 | 10.0 |
| flow, logic, reset | 3 | 1.6 | 1.4 |
| kosdip's faults (model, startup, logic), each rebuilding its block | 3 | 3.2 | 1.9 |
| kosdip_core: core, trim_dc | 25 | 9.8 | 8.5 |
| kosdip_core's faults | 2 | 0.9 | 0.7 |
| kosdip_comparator: comparator and its layout fault | 4 | 1.4 | |
| kosdip_ibias: ibias | 3 | 0.1 | |

The whole-circuit benches came to 107.3 CPU-minutes against 102.9, within the spread of this
machine from run to run (90.9 to 121.8 for the same work, above); no trip or decide run stopped
at the npn13G2 units. At the pace of e340640's run on CI's own machine (1.48 times this one),
124.9 would read about 185, over the 180 budget; CI's own run of a5fd3ca, 121.8 here, passed
there in 19 min 44 s. The trim bench stays outside CI for the reason below.

CI's run of 1b4674c, whose changes from 5de2377 are docs and signoff/pending only, took 23 min 0
s and 144.4 CPU-minutes, all four SIGNOFF PASS with every item's text equal to 5de2377's: the
same simulations read 16% slower, which puts the margin to 180 at this machine's own spread.

## The trim bench against the budget

The trim bench's nine runs took 34.7 CPU-minutes in the run of 702b9b0. Added to the 116.1 of
20d7309 they would come to about 151 measured here, inside the 165 target, and to about 160 with
the 124.9 of 5de2377. But CI's own machine
read e340640 at 220.3 CPU-minutes, 1.48 times what this machine read for the same benches at
e9483e4, and at that pace 151 would come to about 223, over the 180 budget, while 116.1 comes to
about 172. The bench and its rows therefore stay outside CI, as make targets (`make
trim-check`, `make trim-seeds`), and the rows stand in signoff/pending with this reason.

## Reruns

No hold-mode run of CI's runs here stopped at the npn13G2 units, up to that of 20d7309, so no rerun
was paid. Outside CI, over the 108 hold-mode
runs of e886dad (`make crossings`, `make trip-seeds` and `make trim-seeds`), one stopped: the
model bench at sf_hot_low, at 87.031 us. Its rerun from t = 0 at reltol 5e-5 without xtrtol made
that run 169.9 s long, against 64 to 76 s for the other eleven model runs of the sweep
(doc/notes/sim-npn-rerun.md). At e9483e4 the decide run at fs_hot_low stopped at 79.031 us; with
seven other runs beside it, the stopped part took 6 minutes and the rerun did not end within
the bench's 12, which are now 30 (doc/notes/crossings.md).
