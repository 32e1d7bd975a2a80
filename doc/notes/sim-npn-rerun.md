# Simulation: the npn13G2 stop, and the hold-mode benches' rerun

2026-12-23, the whole circuit with the core extracted, the other blocks schematics (design review
DR-22 and DR-27).

## Seen

At reltol 1e-4 on Sparse, seed 12 of the trip bench at tt stops with "Timestep too small; time =
0.000197515 ... trouble with xafe.xbg.x264", 7 ns after a latch edge in the rising window. x264
is an npn13G2 unit on nq2, one of the 96 Q2 units of the extracted bandgap. The deck was that of
`signoff sim signoff/kosdip.toml trip --corner tt --samples 2 --seed 12` at 0ab0f49 (sample
120001, the tt mismatch libraries), with its seed set to 12 by hand, and the stop repeats to the
picosecond from it.

## Cause

Not shown. The Q2 units are diode-connected, and the card's collector epi (quasi-saturation) was
the suspect, because its charge parameter qco is 1e-18. Each of the changes below was made in
a copy of the kit's HBT library used by that deck alone, and each was checked on a one-device
deck with `showmod`:

| change | result |
|---|---|
| none (the kit's card) | stop at 197.515 us at x264 |
| qco 1e-15 instead of 1e-18 | stop at 197.515 us at x264 |
| rci 0 (ngspice clamps it to 0.01 ohm) | stop at 197.515 us at x264 |
| the kit's card, abstol 1e-13 | runs through: fall 1.59544 V, rise 1.67339 V |
| the kit's card, reltol 5e-5 | runs through: fall 1.59544 V, rise 1.67339 V |
| the kit's card, xtrtol 7 with abstol 1e-13 | stop at 123.032 us at x264 |

The epi node does not decide the stop, since the run stops at the same instant with a thousand
times its charge and with its resistance removed. The step that fails is cut eight times over
to 3e-19 s, so the Newton iteration fails to converge even with every capacitor frozen, and the
convergence test names x264 because it is the first of the 96 units that it checks. Tighter
tolerances carry this seed through and xtrtol 7 makes the stop likelier, as in the earlier
notes (sim-npn-timestep.md, sim-npn-klu.md), but no setting or circuit change tried removes it
on every seed.

## Change

Every hold-mode bench recovers by itself. The trip and decide benches are commands
(benches/hold.py), which write the deck from the sign-off's header and netlist as the model and
trim benches do. A run whose log or messages hold "timestep too small" is run again from t = 0,
with `.options reltol=5e-5` after the header and without the deck's xtrtol 7 (its `.options
xtrtol=7`, and the `option xtrtol=7` lines of the hold-mode control scripts). The
stopped deck and its logs are kept beside the new ones (NAME.stopped.sp, .log, .err), the
command prints a note with the instant and the device, and the figure `reruns` is 1. A rerun
that stops as well fails the run. A rerun from a later instant is not possible, because the
sequencer inside d_cosim would start again from reset. A stop is also caught where the control
script goes on after the abandoned transient and prints figures of its own, as the model deck
does.

The stop is detected in ngspice's own messages, so tests/test_recover.py checks the rerun with
a stand-in for ngspice that stops every deck without the rerun's options.

## Runs

- Seed 12 at 0ab0f49, the seed that stops: reltol 5e-5 gives fall 1.59544 V and rise
  1.67339 V, the KLU record of `make trip-seeds` at 47e104e to every printed digit
  (doc/notes/trip-seeds.md), and so does abstol 1e-13.
- tt without mismatch, which does not stop: `signoff sim signoff/kosdip.toml trip --corner tt
  --samples 0` at cb9e78b (the bench as a command) and the plain deck of 0ab0f49 wrote the same
  hold.dat, byte for byte. The same deck with xtrtol 7 stopped at 85.034 us, and with xtrtol 7
  and abstol 1e-13 it ran through with the figures of the run without xtrtol (fall 1.59891 V,
  rise 1.67692 V).
- At e886dad, with ls_up's hold-down (which adds mismatch draws, so every seed is a new die):
  `make trip-seeds` and `make trim-seeds` gave 30 figures of 30 with no stop, and of the 48
  hold-mode runs of `make crossings` one stopped, the model bench at sf_hot_low, at 87.031 us
  at x264 with xtrtol 7. Its rerun went through (reruns = 1, trip_error_mv 2.95878, offset_mv
  0.107229, transistor_fall_v 1.60214).
- A recovered run against one that did not stop, at e886dad's circuit: the model bench at
  sf_hot_low with the configuration of 519f1e5, which has the same circuit and no xtrtol in the
  model deck (`signoff sim sweeps/crossings.toml model --corner sf_hot_low --samples 0` at
  519f1e5), ran through at reltol 1e-4. Its figures equal the recovered run's to the printed
  digit, but for the model's trip (1.60509 against 1.60510 V), trip_error_mv (2.94905 against
  2.95878) and the clocked offset (0.104208 against 0.107229 mV, within the 0.17 mV criterion of
  sim-xtrtol.md). The transistors' trip, vref, both ratios and the noise are the same.
- The rerun's setting on a seed that does not stop: the deck of tt seed 1 from CI's run of
  7491e23, with the line `.options reltol=5e-5` that the rerun adds after the header, run by
  ngspice directly, gave every figure of that CI run to the printed digit (fall 1.59322 V, rise
  1.67109 V, hysteresis 77.863 mV, first decision 67.4868 us), with 41,978 accepted time points
  against 34,225, 23% more.
- At e9483e4, where the hold-mode decks run their settle at xtrtol 7, the decide run at
  fs_hot_low stopped at 79.031 us, where e886dad had run it through. The stopped part and the
  rerun together took longer than the bench's 12 minutes with eight runs on the machine, so the
  trip, decide and trim benches may now take 30 (bf75d81), twice a run and more.
  At bf75d81 the same run stopped at the same instant, was rerun, and gave the figures of the
  run of e886dad that did not stop: 0 wrong flags, 67.9841 us from strobe to flag, hold trips
  1.60198 and 1.68355 V (`signoff sim sweeps/crossings.toml decide --corner fs_hot_low
  --samples 0`, 14 minutes beside CI's run).
