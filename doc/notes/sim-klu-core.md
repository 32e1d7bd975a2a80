# Core benches: Sparse spent half the run factoring the extracted core

2026-12-23, kosdip_core's core and trim_dc benches.

- Seen: a trim_dc run (tt seed 1) took 89 s, of which 40 s went to factoring the matrix and
  11 s to solving it, for 2,686 time points. The drawn bandgap and divider come into these benches
  as signoff extracts them, with 6,943 coupling capacitors, each on its own pair of nets.
- Change: `.options klu` in benches/core.sp and benches/trim_dc.sp. The whole-circuit benches
  take the reduced core (layout/reduce.py sends coupling capacitors under 0.2 fF to vss) and
  stay on Sparse: there factoring was 4 of 44 s in a startup run, and KLU saved 3 s.
- Runs: ngspice on the decks of CI's run of e9483e4 (spec/trim_dc/tt_sample_1,
  spec/core/slow_cold_sample_2 and spec/startup/tt_sample_1) with `.options klu` added.

| run | points | Sparse | KLU | figures |
|---|---|---|---|---|
| trim_dc, tt seed 1 | 2,686 | 89.4 s (factor 40.2, solve 10.6) beside another run | 37.6 s (factor 10.4, solve 1.6) alone | the 69 printed step, range and hysteresis lines equal |
| core, slow_cold seed 2 | 653 | 17.5 s | 8.5 s | vref_v, ka, kb and trip_v equal to ten digits |
| startup, tt seed 1 | 10,071 | 43.8 s | 40.5 s | not compared; Sparse kept |
