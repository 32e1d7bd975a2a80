# Simulation: the trip bench stopped at a Q2 unit, with KLU and with Sparse

2026-12-22, extracted core, trip bench at tt sample 1 (design review DR-22).

- Seen: in CI's run of commit 271e6e9 the trip bench at tt sample 1 stopped with "Timestep too
  small; time = 0.000129517 ... trouble with xafe.xbg.x264 ... qnpn13g2", an npn13G2 unit on nq2
  (a Q2 unit) of the extracted bandgap, 7 ns after the latch edge at 129.51 us. trip_fall and
  hysteresis had no value there, and `make trip-seeds` at commit 47e104e stopped on the same
  seed at the same instant (29 of 30 seeds gave figures). The stop repeats exactly from the
  run's deck.
- Tried, each on that deck alone: cshunt 1e-14 instead of 1e-15 stopped the run earlier, with
  latch_h lifted above the bench's 0.3 V check (DR-21); reltol 5e-5 ran through, in about 35% more
  time than the Sparse run beside it; Sparse instead of KLU, with the configuration's own options, ran through.
- Cause: not found. The unit is diode-connected (Vbc = 0), where the card's epi node has almost
  no charge (qco 1e-18), and the stop follows the latch's kick on vbat_sw, as in the earlier
  stops at the Q1 units (sim-npn-timestep.md). The solver is not the cause: `make trip-seeds`
  on Sparse (below) ran seed 1 through but stopped seed 12 in the same way, at 197.5 us, 7 ns
  after a latch edge, at the same unit, where KLU had run it through. Like the settings tried
  in the earlier notes, the solver moves the stop from one seed to another.
- Change: the trip and decide benches (benches/include/hold_windows.spice) run on Sparse,
  ngspice's default, because on it CI's seeds (1 to 5 at each corner) all run through, with the
  same figures as KLU wherever both run and in the same time. This keeps CI's rows whole; it
  does not cure DR-22, which stays open. The model and trim benches keep KLU; they were not
  compared.
- Judged by figures, the decks of CI's run of 271e6e9 run with KLU and with Sparse side by side:

  | bench, run | KLU | Sparse | time KLU / Sparse |
  |---|---|---|---|
  | trip, tt sample 1 | stopped at 129.5 us | fall 1.58372, rise 1.6617 V, hyst 77.973 mV | |
  | trip, tt sample 2 | fall 1.61075, rise 1.68932 V, hyst 78.563 mV | the same to every digit | |
  | trip, slow_cold sample 1 | fall 1.58786, rise 1.66601 V, hyst 78.1435 mV | the same to every digit | |
  | trip, fast_hot sample 1 | fall 1.58453, rise 1.66207 V, hyst 77.5328 mV | the same to every digit | |
  | trip, slow_cold sample 2 | fall 1.61217, rise 1.69079 V, hyst 78.6134 mV | the same to every digit | 198 / 199 s |
  | decide, tt sample 1 | 0 errors, every time and cell voltage | the same, v_set 1 uV higher | 246 / 251 s |

  reltol 5e-5 with KLU gave tt sample 1 the same figures as Sparse to every digit.
- `make trip-seeds` on Sparse at commit b60a47f: 29 of 30 seeds gave figures, each equal to
  the KLU record's at 47e104e to every digit; seed 12 stopped (doc/notes/trip-seeds.md).
- Run: CI's `.ci/run` of b60a47f (both configurations SIGNOFF PASS), and `make trip-seeds`.
