# Trip bench: the ramp's lag

The trip bench settles once with the cell at 1.80 V and reads vref and both tap ratios just
before the first latch edge, which gives the predicted trips vref/kA and vref/kB. Two hold-mode
windows follow in the same transient, and each stops at its toggle. The falling window runs
from 15 mV above the predicted falling trip to 15 mV below it, at 1 mV a decision for 8
decisions, then 0.5 mV a decision from +7 to -9 mV, then 1 mV a decision. The rising window runs
from 20 mV below the predicted rising trip to 15 mV above it, at 1 mV a decision for 14
decisions, then 0.5 mV a decision to +12 mV, then 1 mV a decision. The slow parts cover the
trips of the five seeds at tt (`signoff sim signoff/kosdip.toml trip --corner tt --samples 5`), which lay from 2.2 mV below to
4.3 mV above the falling prediction and from 0.1 to 7.1 mV above the rising one.

The preamplifier lags a ramp in proportion to its rate, and on the extracted core vref also
sags while the cell falls, so the falling trip reads low and the rising trip reads high.
`make lag` runs the trip bench at tt on its own ramp and on one whose rates past the first 8 or
14 decisions are four times slower (`--at ramp_scale=1,0.25`). The normal ramp's lag is 4/3 of
the difference.

| run | falling trip | rising trip | falling lag | rising lag |
|---|---|---|---|---|
| extracted core, normal ramp | 1.59924 V | 1.68159 V | 1.39 mV | 1.13 mV |
| extracted core, four times slower | 1.60029 V | 1.68074 V | | |
| schematic, normal ramp (first window design) | 1.59961 V | 1.68145 V | 0.85 mV | 1.17 mV |
| schematic, four times slower | 1.60025 V | 1.68058 V | | |

Every lag is under the 2 mV that the bench allows at the cell. Each trip is the midpoint between
two decisions, so it is exact to within half a step (0.25 mV on the normal ramp, 0.06 mV on the
slow one), and each lag figure to within about 0.4 mV. The comparator was not changed.

The decide bench searches at twice the rate past the first 8 or 14 decisions (`ramp_scale` 2),
so its hold-mode trips lag more. At tt on the extracted core they read 1.59852 V and 1.68321 V,
1.8 mV below and 2.5 mV above the trips on the slow ramp. So the samples that must move the flag
(fall_below, rise_above) are placed 8 mV past the hold-mode trips and the ones that must keep it
(fall_above, rise_below) 10 mV, and every sample lies within 10 mV of the slow-ramp threshold
(about 10 and 8 mV at tt).

Both benches step at most 250 ns and use KLU. At tt and slow_cold on the extracted core, the trip
bench with a 20 ns ceiling and with Sparse gave the same trips to 0.3 uV (tt: 1.5992426 V and
1.6815851 V; slow_cold: 1.6020523 V and 1.6845157 V).

Runs, nominal sample: `make lag` at commit 9be141b (extracted core, rhigh units joined), and
`signoff sim signoff/kosdip.toml decide --corner tt --samples 0` at the same commit. The
schematic rows came from an earlier window design with a 0.5 us jump to each window, and the
step and solver checks from copies of the trip deck with a 20 ns ceiling or with Sparse, made
before the slow parts were widened to the boundaries above (the trips lay inside both); neither
deck was kept.

`make lag` again at commit f633609, with the trip bench as a command (benches/hold.py, which
passes the ramp scale to its deck) and ls_up's hold-down: falling trip 1.59891 V on the normal
ramp and 1.59983 V on the slow one, rising trip 1.67692 and 1.67607 V, so the normal ramp lags
by 1.23 mV falling and 1.13 mV rising.
