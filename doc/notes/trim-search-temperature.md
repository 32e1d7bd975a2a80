# Trim bench: the search at 27 C inside a corner's run

The trim bench searches the code at 27 C, as a tester does, and then measures the falling trip
at the corner's own temperature on the same sample. Both parts run in one ngspice session. The
header that the sign-off tool writes for each run ($SIGNOFF_HEADER) loads the corner's model
sections, sets `.option seed=N` and sets the corner's temperature with `.temp`. The bench does
not edit the header. Its control section gives `option temp=27` before the search's transient,
and at slow_cold and fast_hot it ends the search with `reset`, which restores the header's
`.temp`, before the second transient. At tt the window follows the search in the same transient.

The bench checks every "Doing analysis at TEMP" line that ngspice prints (one a resume): before
the reset they must read 27 C, after it the corner's temperature, and a run that breaks either
rule prints no figure.

## Settings tried

Each setting was tried on a deck of the whole front end written for the purpose (not kept): the
sequencer in hold mode, the cell at 1.60 V, 30 us of transient, slow_cold sample 1 (seed 1 with
the mismatch sections), schematic. The base-emitter voltage of a Q1 unit (node xbg.na) shows
the temperature at about -1.6 mV/K.

| setting | temperature of the analysis | result |
|---|---|---|
| the header's `.temp 0` alone | 0 C | reference at 0 C |
| the header copied with `.temp 27` | 27 C | reference at 27 C |
| `.temp 27` in the deck after the header | 27 C | the last `.temp` wins, and `reset` returns to it |
| `option temp=27` before `tran` | 27 C | equal to the reference at 27 C |
| `set temp=27` before `tran` | 27 C | acts as the option does |
| `option temp=0` before `reset` | the deck's `.temp` | the reset undoes the option |
| `reset`, then `option temp=0` | 0 C | the option after the reset holds |
| `option temp=0` and `tran` again without `reset` | 0 C | acts, but a paused transient needs the reset anyway |
| `unset temp` | none | ngspice stops in batch mode ("It's a US_SIMVAR!") |

A parameter written with `temper` (a resistor and a diode's `is` in a small deck) took the new
temperature after `option temp`, as in a fresh run at that temperature. This matters for the
kit's HBT cards, whose transit time is written with `temper`.

## Results

| run | vref | Q1 base-emitter | tap A ratio |
|---|---|---|---|
| fresh at 0 C | 509.127 mV | 615.268 mV | 0.312805 |
| fresh at 27 C | 510.834 mV | 572.758 mV | 0.312690 |
| one session: `option temp=27`, transient, `reset`, transient | 510.834, then 509.127 mV | 572.758, then 615.268 mV | 0.312690, then 0.312805 |
| one session: paused at 27 C after 12 us, `reset`, `option temp=0`, trim word altered to code 0, transient | 509.470 mV | 615.263 mV | 0.334373 |
| fresh at 0 C with the same trim word | 509.470 mV | 615.263 mV | 0.334373 |

Every value after a reset equals the fresh run's at that temperature and word to the six digits
printed, so the second run sees the corner's temperature and the same mismatch draws. A reset
without a change of temperature repeated the first run exactly.

The bench itself shows the same at slow_cold without mismatch. It found code 16 (s = 0), the
trip bench's own code, and its window's run read vref over tap A's ratio at 1.60247 V, against
the trip bench's 1.60246 V at slow_cold. Its falling trip at 0 C was 1.60126 V against the trip
bench's 1.60173 V. At fast_hot the two predictions were 1.60271 and 1.60271 V and the trips
1.60218 and 1.60198 V.

## Hazards in the control section

- A vector made with `let` before the first transient is shadowed by a saved node of the same
  name (`cell`, `hold`), so the bench's own variables take other names.
- After `reset` and a new transient, the vectors of the first plot are out of reach by name. The
  one value that the window's run needs from the search (the predicted trip at the found code)
  is carried across in a shell variable (`set`), to about six digits.
- A source altered to move at the instant of a pause stopped the transient with "timestep too
  small" at the bandgap's Q1 units, at slow_cold and fast_hot. Every move now starts 20 ns after
  the pause, and the trim pins move in 50 ns.
- A `stop when time > T` can stop exactly at T, so the check that the transient reached each
  read allows 1 ns.

Runs: `signoff sim sweeps/trim.toml trim --corner slow_cold,fast_hot --samples 0` at commit
643a509 (extracted core), and the trip bench's nominal runs at slow_cold and fast_hot in CI's
run of commit b60a47f.
