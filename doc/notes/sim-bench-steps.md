# Simulation: largest time steps of the cold-sample benches

Seen: CI's third run took 155.7 of its 180 CPU-minutes before the model bench, the sequencer's
flow and the logic fault were added. The startup, ramp, sleep and core benches limited their
largest step to 20 or 50 ns, finer than anything they measure.

Change: startup 100 ns, ramp, sleep and core 250 ns. The start-up fault now aims at a row of
one run (startup_iref_slow, slow_cold without mismatch) where it had rerun the nine seeded runs
of startup_iref.

Run: each bench alone at one corner with both steps, `signoff sim signoff/kosdip.toml BENCH
--corner CORNER --samples 0` at commit e8601b7 and at its parent with the finer steps.

| bench | corner | points, old step | points, new step | figures |
|---|---|---|---|---|
| startup | tt | 22,734 | 12,638 | iref_us 7.108 and 7.101, vref_us 29.585 and 29.588, npn_vce_v 0.65629 and 0.65628 |
| ramp | tt | 54,427 | 30,992 | toggle errors 0 and 0, cap_to_latch_ns 515.56 and 514.06 |
| sleep | fast_hot | 27,837 (a seeded run) | 19,419 | ibat_na 0.070126 and 0.070129 |
| core | tt | not counted | not counted | vref_v and trip_v equal to ten digits, 35 s against 19 s |

The start-up fault at slow_cold without mismatch gave 105 us against the row's 60 us with the
20 ns step, and 105.26 us with the 100 ns step in CI's run of commit 9b765a7.

Result: the figures moved by at most 1.5 ns (cap to latch_h, a row held above 0) and 10 ns (the
settling times, held under 60 us). In CI's run of commit 9b765a7, with the model bench, the
sequencer's benches, the flow and two more faults added, the startup runs took 45 s on average
against 72 s before, and the whole of CI took 149.2 CPU-minutes against 155.7.
