# vref over 30 seeds, in place

The bandgap's output and tap A's ratio are read on the whole front end (kosdip_afe with the
sequencer, the same instance order as the trip bench) at the end of a cold sample with a settle
count of 64, 100 ns before latch rises. The cell is held at 1.60 V, near the falling trip, rather
than at the corner's own cell, so that vref's line sensitivity does not enter the prediction.
The predicted falling trip is vref/kA, with kA = v(tap_a)/v(vbat) read at the same instant. The
comparator's offset is not in it.

The figures in the first two sections are from the schematic (the runs came before the core's
layout keys), made by the two `signoff sim` commands that `make vref-seeds` runs
(sweeps/vref-seeds.toml, bench benches/vref.sp), with the schematic netlists of commit 271fe79
and `--schematic`:

    signoff sim sweeps/vref-seeds.toml vref --corner tt --samples 30 --at vbat=1.6 -j 2
    signoff sim sweeps/vref-seeds.toml vref --corner slow_cold,fast_hot --samples 5 --at vbat=1.6 -j 2

vref had settled at the read instant in every run: it moved at most 16.6 uV (seed 17) over the
10 us before it.

## 30 seeds at tt

| figure | mean | sigma | least | greatest |
|---|---|---|---|---|
| vref | 499.84 mV | 8.57 mV (1.71%) | 484.11 mV (seed 9) | 516.89 mV (seed 30) |
| kA | 0.312370 | 0.000166 (0.05%) | 0.31208 (seed 2) | 0.31280 (seed 12) |
| predicted falling trip | 1.6001 V | 27.1 mV | 1.5507 V (seed 9) | 1.6556 V (seed 30) |

The nominal run at tt (no mismatch) gives vref 499.80 mV, kA 0.312342 and a trip of 1.6002 V.
Nearly all of the trip's spread comes from vref, and the divider's ratio adds 0.05%. At 95%
confidence the true sigma lies between 0.80 and 1.34 times one taken from 30 samples, so vref's
sigma lies between about 6.8 and 11.5 mV, 22 to 37 mV at the cell.

| seed | vref (mV) | kA | trip (V) |
|---|---|---|---|
| 1 | 497.20 | 0.31248 | 1.5911 |
| 2 | 494.84 | 0.31208 | 1.5856 |
| 3 | 490.87 | 0.31232 | 1.5717 |
| 4 | 502.10 | 0.31240 | 1.6072 |
| 5 | 507.01 | 0.31251 | 1.6224 |
| 6 | 495.90 | 0.31236 | 1.5876 |
| 7 | 489.62 | 0.31221 | 1.5682 |
| 8 | 495.79 | 0.31228 | 1.5876 |
| 9 | 484.11 | 0.31220 | 1.5507 |
| 10 | 498.86 | 0.31252 | 1.5962 |
| 11 | 514.33 | 0.31251 | 1.6458 |
| 12 | 507.98 | 0.31280 | 1.6240 |
| 13 | 499.76 | 0.31256 | 1.5989 |
| 14 | 504.32 | 0.31229 | 1.6149 |
| 15 | 512.19 | 0.31234 | 1.6398 |
| 16 | 498.63 | 0.31256 | 1.5953 |
| 17 | 507.74 | 0.31252 | 1.6247 |
| 18 | 494.29 | 0.31249 | 1.5818 |
| 19 | 484.90 | 0.31225 | 1.5529 |
| 20 | 494.33 | 0.31217 | 1.5835 |
| 21 | 490.22 | 0.31211 | 1.5706 |
| 22 | 498.16 | 0.31251 | 1.5941 |
| 23 | 490.53 | 0.31240 | 1.5702 |
| 24 | 496.48 | 0.31219 | 1.5903 |
| 25 | 503.79 | 0.31255 | 1.6118 |
| 26 | 498.23 | 0.31216 | 1.5961 |
| 27 | 512.23 | 0.31241 | 1.6396 |
| 28 | 510.25 | 0.31236 | 1.6335 |
| 29 | 503.56 | 0.31234 | 1.6122 |
| 30 | 516.89 | 0.31220 | 1.6556 |

## The trip rows' seeds at the three corners

The trip rows run seeds 1 to 5 at tt, slow_cold and fast_hot. The predicted falling trips, in V:

| seed | tt | slow_cold | fast_hot |
|---|---|---|---|
| 1 | 1.5911 | 1.5917 | 1.5973 |
| 2 | 1.5856 | 1.5877 | 1.5893 |
| 3 | 1.5717 | 1.5724 | 1.5773 |
| 4 | 1.6072 | 1.6088 | 1.6121 |
| 5 | 1.6224 | 1.6197 | 1.6339 |

The lowest is 1.5717 V (tt, seed 3), 71.7 mV above the 1.5 V limit, and the highest is 1.6339 V
(fast_hot, seed 5), 66.1 mV below 1.7 V. Both margins exceed the 20 mV below which the bandgap's
matching had to be improved before layout, so its sizes are kept as they are. Over the 30 seeds
at tt the extremes leave 50.7 mV (seed 9) and 44.4 mV (seed 30).

## On the extracted core

Once bandgap and divider were drawn (extracted, capacitance only, rhigh units joined into
elements by layout/reduce.py) and ls_up had gained its keepers, the same seeds draw other values:
ngspice hands out the mismatch draws in netlist order, so every device added or renamed ahead of
a block changes what that block receives. A seed is only comparable within one netlist. The
trip rows' seeds on that netlist (`signoff sim sweeps/vref-seeds.toml vref --corner
tt,slow_cold,fast_hot --samples 5 --at vbat=1.6 -j 1`), predicted falling trips in V:

| seed | tt | slow_cold | fast_hot |
|---|---|---|---|
| 1 | 1.6001 | 1.6053 | 1.6001 |
| 2 | 1.5959 | 1.6016 | 1.5945 |
| 3 | 1.6081 | 1.6106 | 1.6117 |
| 4 | 1.5810 | 1.5827 | 1.5849 |
| 5 | 1.5750 | 1.5774 | 1.5784 |

The lowest is 1.5750 V (75.0 mV to 1.5 V) and the highest 1.6117 V (88.3 mV to 1.7 V). At
slow_cold vref still moved 12 to 45 uV over the 10 us before the read (0.1 mV at the cell).

The 30 seeds at tt on the same netlist (`signoff sim sweeps/vref-seeds.toml vref --corner tt
--samples 30 --at vbat=1.6 -j 1`):

| figure | mean | sigma | least | greatest |
|---|---|---|---|---|
| vref | 499.17 mV | 6.08 mV (1.22%) | 483.64 mV (seed 27) | 509.56 mV (seed 7) |
| kA | 0.312503 | 0.000232 (0.07%) | 0.31219 (seed 23) | 0.31309 (seed 24) |
| predicted falling trip | 1.5973 V | 19.7 mV | 1.5476 V (seed 27) | 1.6311 V (seed 7) |

vref moved at most 34.3 uV (seed 7) over the 10 us before the read. The sigma is 0.71 times the
schematic's. Two sigmas from 30 samples each differ by that much or more in about 7% of cases
by chance (F test), and whether the joined rhigh elements draw their mismatch as the separate
units did was not checked, so the schematic's 1.71% stays the figure for the budget.

| seed | vref (mV) | kA | trip (V) |
|---|---|---|---|
| 1 | 499.77 | 0.31233 | 1.6001 |
| 2 | 498.66 | 0.31247 | 1.5959 |
| 3 | 502.07 | 0.31222 | 1.6081 |
| 4 | 493.86 | 0.31238 | 1.5810 |
| 5 | 492.93 | 0.31297 | 1.5750 |
| 6 | 490.24 | 0.31274 | 1.5675 |
| 7 | 509.56 | 0.31240 | 1.6311 |
| 8 | 499.61 | 0.31286 | 1.5969 |
| 9 | 499.06 | 0.31230 | 1.5980 |
| 10 | 498.00 | 0.31224 | 1.5949 |
| 11 | 508.95 | 0.31251 | 1.6286 |
| 12 | 502.76 | 0.31219 | 1.6104 |
| 13 | 497.70 | 0.31244 | 1.5930 |
| 14 | 496.27 | 0.31278 | 1.5866 |
| 15 | 508.85 | 0.31277 | 1.6269 |
| 16 | 504.51 | 0.31241 | 1.6149 |
| 17 | 496.70 | 0.31261 | 1.5889 |
| 18 | 498.29 | 0.31231 | 1.5955 |
| 19 | 496.75 | 0.31256 | 1.5893 |
| 20 | 498.31 | 0.31244 | 1.5949 |
| 21 | 496.73 | 0.31255 | 1.5893 |
| 22 | 506.84 | 0.31227 | 1.6231 |
| 23 | 507.25 | 0.31219 | 1.6248 |
| 24 | 503.06 | 0.31309 | 1.6067 |
| 25 | 492.31 | 0.31273 | 1.5742 |
| 26 | 496.61 | 0.31232 | 1.5901 |
| 27 | 483.64 | 0.31251 | 1.5476 |
| 28 | 495.04 | 0.31243 | 1.5845 |
| 29 | 507.24 | 0.31257 | 1.6228 |
| 30 | 493.67 | 0.31249 | 1.5798 |

## Against the trip budget

With vref's 27.1 mV sigma at the cell, the comparator's 5 mV, the divider's 2 mV and noise 1 mV,
the root sum of squares is 27.7 mV. Twice that plus the 5 mV systematic line gives +-60 mV
against the +-100 mV row. The +-50 mV stretch row is not met untrimmed: on vref alone one of
the 30 seeds (30, 1.6556 V) falls outside 1.55 to 1.65 V and three more (9, 11 and 19) lie within
5 mV of its edges, before the comparator's offset is added. On the extracted core seed 27
(1.5476 V) falls outside.
