# Error model: bench and records

The error model (model/errors.py) predicts the falling trip as (vref + Vos)/kA and the rising
trip as (vref + Vos)/kB. It gives the chance of a wrong decision with the cell at a distance d
from the trip, 0.5 erfc(d kA / (sigma sqrt 2)), for a Gaussian noise sigma at the comparator's
input, and the charge over a year of hourly samples, 8760 x the charge per sample plus the sleep
current over a year.

## The model bench

The model bench (`python3 -m model.bench`, a command bench on the whole kosdip_afe netlist)
writes its own decks from benches/model.sp and benches/model_noise.sp. Its copy of kosdip_afe
differs from circuits/kosdip_afe.spice in one element only: a voltage source (Vsearch) between
the divider's vtap and the comparator's inp, placed after every other element, at 0 V except
during the offset search. Every element before Xafe and inside it keeps the trip bench's order,
so each mismatch draw is the trip bench's for the same corner and seed.

One transient makes every measurement:

1. A cold settle at 1.60 V in hold mode. At 40 us vref and tap A give the prediction vref/kA,
   and the cell is taken there in 6 us, which leaves vref 23 us to settle before the first
   latch edge at 69.5 us. The flag latch is held in reset from 68.9 us to the window, so sel
   and the tap do not move.
2. Three hold-mode decisions with the comparator's input held 4 mV above its threshold by
   Vsearch, then vref, tap A and tap B are read 0.6 us before a latch edge, with the cell at the
   prediction.
3. The offset search: eight decisions, the first at 0 mV and then steps of 2.5 mV shrinking by
   1.4 a decision. Each input is set from vref and vtap read 0.9 us earlier, and the input that
   each decision saw is read back from the table at its latch edge. Vos is the last input moved
   by half the last step towards its decision.
4. Vsearch returns to 0 V. The cell rises to the model's trip plus 12 mV and stays there for two
   more decisions in reset. The falling window then runs at 2 mV a decision to the model's trip
   plus 4 mV and at 1 mV a decision down to minus 12 mV. A toggle outside the window, or at
   its first decision, fails the run.

The noise deck then solves the same netlist at dc, with the monitor on and the latch low, the
d_cosim sequencer replaced by dc levels behind its own output resistors (so the draws stay) and
the comparator's input at its threshold, starting from the transient's node voltages. The
preamplifier's differential output noise is integrated from 1 Hz to 1 GHz and divided by its
gain at 1 Hz. The figure is an estimate: ngspice has no periodic noise analysis and its devices
are silent in transient, so the clocked comparator's noise is taken from .noise at one
operating point, where the latch's own noise and its sampling are not represented. The
estimate hardly depends on the lower limit (382 uV from 1 Hz, 376 uV from 1 kHz at tt), because
white noise from vref, band-limited by the preamplifier (about 76 kHz), dominates it.

| figure | source |
|---|---|
| trip_error_mv | model's falling trip less the transistors', absolute |
| model_fall_v, model_rise_v | model |
| transistor_fall_v | transistors, the falling window |
| vref_v, ratio_a, ratio_b, inputs_vbat_v | transistors, at the prediction |
| offset_mv | transistors, clocked search at the comparator's input |
| noise_uv, noise_cell_mv | estimate from .noise, at the comparator's input and at the cell |
| tap_noise_nv, vref_noise_nv | .noise density at 1 kHz of the divider tap and of vref |
| wrong_decision_10mv | model, one decision with the cell 10 mV from the trip |
| vref_predict_v, predicted_v | transistors, at 40 us of the settle |

## Results in CI's set

`signoff sim signoff/kosdip.toml model --corner tt,slow_cold,fast_hot --samples 3 -j 3` at
commit 9b765a7. The model_trip row was met at every run, and model_offset_tt at tt.

| run | model (V) | transistors (V) | error (mV) | vref (V) | kA | Vos (mV) | noise (uV) | run (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.60022 | 1.59848 | 1.74 | 0.499869 | 0.312335 | -0.063 | 381.6 | 81 |
| tt sample 1 | 1.59945 | 1.59670 | 2.75 | 0.499844 | 0.312328 | -0.290 | 390.4 | 86 |
| tt sample 2 | 1.59491 | 1.59204 | 2.87 | 0.498718 | 0.312461 | -0.371 | 371.9 | 92 |
| tt sample 3 | 1.61234 | 1.61153 | 0.81 | 0.502139 | 0.312214 | 1.257 | 377.4 | 86 |
| slow_cold | 1.60304 | 1.60019 | 2.85 | 0.500756 | 0.312358 | -0.034 | 427.0 | 80 |
| slow_cold sample 1 | 1.60471 | 1.60188 | 2.83 | 0.501497 | 0.312350 | -0.267 | 439.2 | 73 |
| slow_cold sample 2 | 1.60057 | 1.59758 | 2.99 | 0.500501 | 0.312493 | -0.332 | 412.3 | 116 |
| slow_cold sample 3 | 1.61486 | 1.61392 | 0.94 | 0.502929 | 0.312242 | 1.297 | 420.4 | 70 |
| fast_hot | 1.60373 | 1.60205 | 1.68 | 0.500799 | 0.312282 | 0.019 | 325.1 | 111 |
| fast_hot sample 1 | 1.59933 | 1.59666 | 2.67 | 0.499751 | 0.312277 | -0.318 | 330.1 | 143 |
| fast_hot sample 2 | 1.59345 | 1.59072 | 2.73 | 0.498220 | 0.312409 | -0.412 | 574.2 | 147 |
| fast_hot sample 3 | 1.61588 | 1.61520 | 0.68 | 0.503199 | 0.312162 | 1.219 | 323.0 | 141 |

The twelve runs took 20.5 CPU-minutes, three at a time beside other work on the machine. The
run time is the bench's own (its run_s figure); tt alone on a lightly loaded machine took 75 to
97 s. The fast_hot runs took longest, partly because the noise deck's operating point needs
more iterations there.

The model lies 0.7 to 3.0 mV above the transistors in every run. The window falls at 1 mV a
decision, and the preamplifier lags the ramp while vref sags as the cell falls, so the
transistors' figure reads low (see the trip bench's note on the ramp's lag). On the trip
bench's slower window (0.5 mV a decision) the falling trips of the same seeds at tt were
1.59817, 1.59347 and 1.61216 V in the last CI run, 1.3, 1.4 and 0.2 mV below the model.

The noise estimate of fast_hot sample 2 is 1.8 times that of the other seeds, with vref's
density at 1.82 uV/rtHz against 1.38 to 1.41. Its operating point agreed with the transient's
vref within 0.04 mV. Whether that seed's bandgap is noisier or its dc solution differs in a
node that the check does not see was not examined.

## Draws against the trip bench

`signoff sim sweeps/model-draws.toml draws` runs the model bench's deck settled at 1.64 V, as the
trip bench's first hold period, and stops at 50 us, where the trip bench reads the prediction for
its move and before the cell moves. `python3 -m model.draws compare DRAWS TRIPS` sets vref and
tap A beside a trip run's at the same time point.

At commit 5975260 (the stop at 50 us), against the trip runs of
CI's run of 20d7309 (seeds 1 to 3 at each corner): vref agreed to the last printed digit (0.1 uV)
at tt and fast_hot and within 0.12 uV at slow_cold, where vref still moves and the two decks'
time points differ (the model deck factors on KLU, the trip deck on Sparse); tap A within
0.01 uV.

| run | vref (V), model deck | trip bench |
|---|---|---|
| tt samples 1, 2, 3 | 0.4987436, 0.5028163, 0.4908856 | the same |
| slow_cold samples 1, 2, 3 | 0.5003583, 0.5041626, 0.4927238 | 0.5003582, 0.5041627, 0.4927237 |
| fast_hot samples 1, 2, 3 | 0.4991007, 0.5033358, 0.4908958 | the same |

The record before, at the trip bench's earlier settle at 1.80 V and 68.8 us, agreed to 0.1 uV in
ten runs, the nominal tt among them (run folders build/signoff/model-draws and
model-draws-nom then).

## A year of hourly samples

From the charge and sleep benches at each corner, nominal, each at its corner's own cell (2.2,
1.45 and 2.8 V). Run folder build/signoff/model-records/year.

| corner | charge a sample (nC) | sleep (nA) | a year (uC) | a year (uAh) | samples' share |
|---|---|---|---|---|---|
| tt | 0.2393 | 0.00179 | 58.5 | 0.0163 | 3.6% |
| slow_cold | 0.1563 | 0.00117 | 38.2 | 0.0106 | 3.6% |
| fast_hot | 0.3494 | 0.0701 | 2215 | 0.615 | 0.1% |

## Wrong decisions near the trip

Chance that one decision is wrong with the cell d from the trip, from each run's noise
estimate and kA (build/signoff/model-final2).

| run | sigma at the tap (uV) | 1 mV | 2 mV | 3 mV | 5 mV | 7 mV | 10 mV | 15 mV |
|---|---|---|---|---|---|---|---|---|
| tt | 381.6 | 0.207 | 0.0508 | 0.00704 | 2.1e-05 | 5.1e-09 | 1.4e-16 | 6.0e-35 |
| slow_cold | 427.0 | 0.232 | 0.0717 | 0.0141 | 1.3e-04 | 1.5e-07 | 1.3e-13 | 2.6e-28 |
| fast_hot | 325.1 | 0.168 | 0.0273 | 0.00198 | 7.8e-07 | 8.8e-12 | 3.7e-22 | 2.2e-47 |
| fast_hot sample 2 | 574.2 | 0.293 | 0.138 | 0.0513 | 0.00326 | 7.0e-05 | 2.6e-08 | 1.7e-16 |

The other seeds lie within 10% of their corner's sigma.

## Not covered

The rising trip is predicted but not compared with the transistors. The offset search's
accuracy is limited by the preamplifier's memory (time constant about 2 us against 2 us a
decision). A first-order model of that memory, with the input held 4 mV high before the
search, puts the search's worst error at 0.5 mV at the comparator's input for a time constant
of 2 us and 1.2 mV for 3 us (1.6 and 3.8 mV at the cell), for offsets within 4 mV. The
transistors were not searched more finely to measure it.
