# kosdip design review table

One row a finding of the plan's review (the architecture's review, DR-1 to DR-11) and of the
second review of the plan (cases C1 and C2): what in the design answers it, the run that shows
it, and its state now. A finding not yet shown stays open here and in `signoff/pending`. Every
result is from the schematic (nothing is drawn yet) and names its run: `signoff sim` of the
bench at the corner given, or CI's `signoff run` (the table in `build/signoff/kosdip/spec/`).

| ID | what answers it | run that shows it | state |
|---|---|---|---|
| DR-1 flag capture against comparator reset | sequencer: latch 66.0 to 67.5, cap 66.5 to 67.0 (rtl/kosdip_seq.sv); comparator reset puts outp = outn = 0; ls_down writes only the side whose input is high | ramp bench prints cap_to_latch_ns, judged by the project's row dr1_cap_inside_latch (> 0) at tt, slow_cold and fast_hot; function rows | shown by CI at tt, slow_cold and fast_hot (513.9 ns at worst), function met at every corner; the logic bench's assertion and the vbat 2.8 V, vdd 1.08 V crossing open |
| DR-2 hold mode decided from cold, unsynchronised | hold passes a two-flop synchroniser; the settle count runs before the first hold decision; one decision every second cycle; settle 0 counts 256 | trip bench prints first_decision_us, judged by the project's row dr2_first_hold_decision (>= 64 us); toggles are read only at decisions | shown at tt by `signoff sim` (67.5 us after hold rises); the trip bench is outside CI for now (DR-9), so the row is pending; the logic bench's cases (hold at each phase, settle 0, 1, 64, 255) open: the logic bench is not built |
| DR-3 reference mismatch missing from the trip budget | Q1 : Q2 = 4 : 96 unit npn13G2 instances; amplifier inputs 320 um^2, loads 90 um^2, mirrors 144 um^2; divider 10080 um^2 of rhigh | trip_fall with 5 seeds at every corner (CI); 30 bandgap seeds at tt (make target, not written) | open: scratch runs give vref sigma about 2.3% from 5 seeds (1.2% from device sensitivities) against the 0.8% line; see docs/notes/bandgap-mismatch.md |
| DR-4 bandgap settling waits for ibias; start-up dead band | ibias settles in about 7 us; the bandgap's start-up stays on until core current is sensed and presets the mirror gate | startup bench, ibias cold in the same run, settle = 0, every corner with 3 seeds (CI): iref within 2% by 14.0 us at worst, vref within 1 mV by 41.2 us at worst, from the strobe | settling shown at the three corners with seeds; the 0.6 V lift is missed at tt 70 C and ff 70 C, 1.45 V (0.59 and 0.55 V; the core starts there anyway); ready_h (stage 2) open |
| DR-5 sleep leakage without basis; bench reading power-down charge | vswitch feeds vbat_sw; only the on shifter and the two headers sit on raw vbat; sleep bench states gmin 1e-15 and averages from 200 us after on falls, checked against a later window | sleep bench at fast_hot with 3 seeds (CI); block leakages from scratch runs: vswitch 20.6 pA, divider 54.5 pA at 2.8 V, ff, 70 C | shown by CI: 86 pA at fast_hot with 3 seeds (limit 1 nA, stretch 100 pA); the sweep over 0 to 70 C and the battery range (make target) open |
| DR-6 level shifter at a high cell with a low logic supply | ls_up: stacked long pull-downs, weak long latch PMOS, buffered outputs, skew capacitors for a defined vbat-first state | ls_up alone (scratch): flips in 13 to 22 ns at 2.8 V with vdd 1.08 V (ss), 32 to 71 ns at 1.45 V, ss, 0 C; wakes with out_h = 0 when vbat comes 40 us before vdd; function rows at slow_cold (vdd 1.08 V, cell to 2.8 V) | shown at slow_cold by the ramp bench (`signoff sim`); crossings at sf and fs and the whole-circuit vbat-first case (stage 2) open |
| DR-7 comparator offset unsupported | preamp gain 26 to 29 with positive-feedback loads, inputs 40 um^2 | clocked offset in scratch: sigma 1.25 mV over 10 seeds at tt (budget 1.7 mV); trip_fall with seeds in CI | the budget line met in scratch; the model's clocked offset figure (stage 3) open |
| DR-8 model inputs taken at the corner's supply | the model (stage 3) is to simulate its blocks at vbat = the predicted trip | model_trip | open: the model is not built |
| DR-9 CI time | coarse then fine hold-mode ramps (10 mV, then 0.5 mV a decision from 40 mV back of the coarse trip); series rhigh units merged into elements for simulation | .ci/run prints its wall time | open: CI runs in 13 minutes only because the hold-mode trip and decide benches (35 to 50 minutes a run on CI's ngspice) are outside it, in sweeps/kosdip-hold.toml (the run times are estimated from a measured 13-minute coarse pass) |
| DR-10 sequencer edge cases | pulse catcher cleared by busy; strobes during busy ignored; rst_n asserted asynchronously, released through two flops | logic bench (not built); ramp bench shows the short strobe (200 ns) caught | open: the logic bench and the reset test are not built |
| DR-11 decision margin of 3 mV at the tap | vref within 0.3 mV at the decision (bandgap settles by 20 to 40 us); comparator kickback about 1 mV common mode, under 0.01 mV differential | decide bench at every corner with 3 seeds: errors and the hold-mode trips beside the cold samples | shown at tt, nominal, by `make hold`: 0 wrong flags, strobe to flag 67.98 us; corners and seeds open while the decide bench is outside CI (DR-9); the hold-mode trips at tt (1.5993 and 1.6812 V, 81.8 mV apart, `make hold`) match the taps' 80 mV, so kickback adds no hysteresis the bench sees (docs/notes/trip-hold-hysteresis.md) |
| C1 start-up bench could take a drifting reference as final | startup bench runs with settle = 0 (256 cycles) and takes final values just before latch rises; prints the drift over the last 50 us | project rows startup_vref_still (<= 0.1 mV) and startup_iref_still (<= 0.2%) at every corner with 3 seeds | fixed: CI, every corner with 3 seeds: drift 0 (below the table's 0.1 uV step) |
| C2 model's block simulations do not share the whole circuit's mismatch | the model (stage 3) is to take every input from the complete kosdip_afe netlist, same instances, order and seed, probing or driving blocks in place | model_trip | open: the model is not built; the rule is in the pending list's model row |
