# Trip records: the untrimmed falling trip over 30 seeds at tt

The trip bench (hold-mode windows, 0.5 mV a decision near each trip) on the whole circuit with
its drawn blocks extracted, the trim pins low (the untrimmed code), outside CI. Command: `signoff sim
signoff/kosdip.toml trip --corner tt --samples 30`, the recipe of `make trip-seeds`.

## Run at fbc9006, the comparator and ibias drawn

The command of `make trip-seeds` at commit fbc9006, with the bandgap, the divider, the comparator
and ibias all extracted, four at a time beside four runs of `make crossings` (run directly, since
two make targets rebuilding build/reduced at once collided). Every seed gave a figure without a
rerun.

- Falling trip 1.55482 to 1.63536 V, mean 1.5952 V, sigma 22.0 mV; every seed inside trip_fall
  and its +-50 mV stretch, the lowest (seed 11) 4.8 mV inside it.
- The seeds draw other values than before: the extracted comparator and ibias place their
  devices in another order, and the bandgap's two sense copies XMS1 and XMS2 now stay two devices
  as in the schematic, so each seed's draws moved and the runs are not compared seed by seed. The
  mean is that of 20d7309 (1.5950 V); the sigma of 30 draws has a standard error of about 13%,
  and the earlier records below gave 17.7 to 23.1 mV.
- Hysteresis 76.1 to 80.7 mV. First hold decision 67.488 us after hold rose.
- Falling trip less its prediction: -8.18 to +4.57 mV.
- ngspice's own count: 17,094 to 28,431 accepted time points a run, 22,754 on average.

| seed | fall (V) | seed | fall (V) | seed | fall (V) |
|---|---|---|---|---|---|
| 1 | 1.62901 | 11 | 1.55482 | 21 | 1.58495 |
| 2 | 1.61840 | 12 | 1.61432 | 22 | 1.60695 |
| 3 | 1.61691 | 13 | 1.57279 | 23 | 1.58114 |
| 4 | 1.58170 | 14 | 1.62550 | 24 | 1.61640 |
| 5 | 1.60584 | 15 | 1.62554 | 25 | 1.59968 |
| 6 | 1.57962 | 16 | 1.57378 | 26 | 1.57856 |
| 7 | 1.58059 | 17 | 1.60964 | 27 | 1.59202 |
| 8 | 1.60508 | 18 | 1.58994 | 28 | 1.56926 |
| 9 | 1.63536 | 19 | 1.57089 | 29 | 1.59521 |
| 10 | 1.60702 | 20 | 1.57858 | 30 | 1.55655 |

The trim bench was not run on these seeds (make trim-seeds); its record is of the core alone
extracted (trim-seeds.md).

## Run at 20d7309

The same command at commit 20d7309, whose trip bench finds each trip in a hold period of its own,
the cell taken near the trip during the settle count (trip-hold-periods.md), four at a time
beside four runs of the hold-mode crossings. Every seed gave a figure without a rerun.

- Falling trip 1.56494 to 1.63247 V, mean 1.5950 V, sigma 17.7 mV; every seed inside trip_fall
  and its stretch. Each lies within -0.32 and +0.24 mV of the run of e886dad below, less than
  one fine step.
- Hysteresis 76.5 to 80.0 mV. First hold decision 67.487 us after hold rose.
- Falling trip less its prediction: -9.06 to +4.83 mV. The window starts 9 mV above the
  prediction and refuses a toggle in its first three decisions, so it holds trips up to about
  7.5 mV above; seed 27, 9.06 mV below, toggled just past the window's 0.5 mV part (step 0.71
  mV). The rising trip lay 1.5 to 3.6 mV further from its prediction than the falling one did
  from its own, above the rising window's start at 2 mV below.
- ngspice's own count: 16,529 to 29,687 accepted time points a run, 22,562 on average, against
  33,708 to 35,264 at e886dad.

## Run at e886dad

The bench is a command by now (benches/hold.py), which reruns a stopped run from t = 0 at reltol
5e-5 (doc/notes/sim-npn-rerun.md), and ls_up has its hold-down on out_h, whose device adds
mismatch draws ahead of most of the circuit, so each seed is a different die from the records
below. Every seed gave a figure at reltol 1e-4 on Sparse, and none was rerun.

- Falling trip 1.56483 to 1.63229 V, mean 1.5950 V, sigma 17.7 mV. Every seed lies inside
  trip_fall (1.5 to 1.7 V) and the stretch of +-50 mV.
- Hysteresis 76.5 to 80.3 mV.
- ngspice's own count for each run: 33,708 to 35,264 accepted time points, 11,018 to 11,796
  rejected, 167 to 242 s of device loading within 205 to 302 s of transient analysis, two runs
  at a time beside up to six others on the 8 cores.

| seed | fall (V) | seed | fall (V) | seed | fall (V) |
|---|---|---|---|---|---|
| 1 | 1.59322 | 11 | 1.56662 | 21 | 1.58122 |
| 2 | 1.60831 | 12 | 1.60976 | 22 | 1.61122 |
| 3 | 1.57227 | 13 | 1.56879 | 23 | 1.59800 |
| 4 | 1.61737 | 14 | 1.63229 | 24 | 1.58936 |
| 5 | 1.60798 | 15 | 1.60665 | 25 | 1.57431 |
| 6 | 1.59638 | 16 | 1.59150 | 26 | 1.59217 |
| 7 | 1.56807 | 17 | 1.58714 | 27 | 1.59045 |
| 8 | 1.60516 | 18 | 1.59958 | 28 | 1.56483 |
| 9 | 1.62338 | 19 | 1.57747 | 29 | 1.60406 |
| 10 | 1.59632 | 20 | 1.61729 | 30 | 1.59882 |

## Run at e9483e4

The same command at commit e9483e4, whose hold-mode decks run their settle at xtrtol 7, four
at a time: every seed gave a figure without a rerun, and every falling trip, rising trip,
hysteresis and first decision equals the run of e886dad above to the printed digit.

## Earlier runs, before the hold-down and the rerun

2026-12-22.

| run | solver | seeds with a figure | stopped |
|---|---|---|---|
| commit 47e104e | KLU | 29 of 30 | seed 1: "timestep too small" at the Q2 unit xafe.xbg.x264, 129.517 us |
| commit b60a47f | Sparse | 29 of 30 | seed 12: the same message at the same unit, 197.515 us |

Both stops come 7 ns after a latch edge (design review DR-22, doc/notes/sim-npn-klu.md). Where
both runs gave a figure, the figures are equal to every printed digit, so the two runs together
give every seed a falling trip: seed 1 1.58372 V (Sparse), seed 12 1.59544 V (KLU).

### Spread

Over the 30 seeds: falling trip 1.55434 to 1.65097 V, mean 1.6035 V, sigma 23.1 mV (seed 12
from the KLU run, the others from the Sparse run). Hysteresis 76.3 to 80.7 mV. One seed in 30
(seed 25, 1.65097 V) lies outside the +-50 mV stretch; none outside the +-100 mV row. The
review's record on the 336-unit divider before the trim gave a sigma of 19.2 mV over 29 seeds;
that design was not run again here, so the two are not compared seed by seed.

| seed | fall (V) | seed | fall (V) | seed | fall (V) |
|---|---|---|---|---|---|
| 1 | 1.58372 | 11 | 1.60627 | 21 | 1.62140 |
| 2 | 1.61075 | 12 | 1.59544 | 22 | 1.57761 |
| 3 | 1.60180 | 13 | 1.63991 | 23 | 1.60058 |
| 4 | 1.55580 | 14 | 1.59441 | 24 | 1.57008 |
| 5 | 1.59095 | 15 | 1.60744 | 25 | 1.65097 |
| 6 | 1.62448 | 16 | 1.62252 | 26 | 1.61560 |
| 7 | 1.62596 | 17 | 1.62421 | 27 | 1.58581 |
| 8 | 1.58697 | 18 | 1.61555 | 28 | 1.59220 |
| 9 | 1.62937 | 19 | 1.59564 | 29 | 1.55434 |
| 10 | 1.58966 | 20 | 1.62946 | 30 | 1.60677 |

The trim bench over the same 30 seeds (doc/notes/trim-seeds.md) brings every one of them within
-4.25 and +1.75 mV of 1.600 V.
