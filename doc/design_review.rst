Design review
=============

Each finding of the plan's reviews is listed with the case that broke the plan, its severity,
the fix (or the reason there is none) and the run that covers it. CI is ``.ci/run`` on a clean
clone, which runs ``signoff run`` on every configuration in ``signoff/``.
A finding whose run is not yet in CI is open, and its row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The flag's capture raced the comparator's reset at every sample, worst at slow_cold and
       fast_hot.
     - High
     - latch from 66.0 to 67.5 cycles, cap from 66.5 to 67.0 strictly inside it. A comparator
       in reset drives both outputs low, and ls_down writes only the side whose output is high.
     - Row dr1_cap_inside_latch (ramp bench) and rows function, decide at tt, slow_cold and
       fast_hot in CI. Row logic_bench (logic bench): cap strictly inside latch in every sample
       of its 44 cases.
   * - DR-2
     - Hold raised at 1.45 V decided while vref was still rising, so early toggles read as a
       trip.
     - High
     - hold is synchronised, and the settle count runs before the first hold decision. Then
       one decision is made every second cycle.
     - Row dr2_first_hold_decision (trip bench) at every corner in CI. The logic bench's hold
       cases are in row logic_bench: settle 0, 1, 64 and 255, hold raised and dropped at each
       phase of a sample.
   * - DR-3
     - Reference mismatch was missing from the trip budget (one Nx = 1 against one Nx = 8 gave
       about 3% sigma of vref).
     - High
     - Q1 and Q2 from 4 and 96 unit instances, amplifier inputs 320 um^2, loads 90 um^2, core
       mirror 144 um^2, divider 10080 um^2 of rhigh.
     - Rows trip_fall and hysteresis with 5 seeds at every corner in CI. ``make vref-seeds``
       (30 seeds at tt, recorded in doc/notes/vref-seeds.md).
   * - DR-4
     - At slow_cold the bandgap waited for ibias, and its start-up had a dead band in which the
       amplifier's offset decided the outcome.
     - High
     - Settling is budgeted in series. The bandgap's start-up presets the mirror gate and stays
       on until a copy of the core current is sensed.
     - Rows startup_iref, startup_vref, startup_vref_still and startup_iref_still with 3 seeds
       at every corner in CI. The fault startup_sensor fails startup_iref_slow (slow_cold, one
       run), where it gives 119 us against 60 us with ibias drawn. ready_h and the
       fail-safe flag are beyond the specification (architecture, stage 4).
   * - DR-5
     - Three level shifters sized for 1.08 V leaked 0.6 to 3 nA at 2.8 V, ff, 70 C, and the
       sleep bench would have averaged the power-down charge.
     - High
     - The master header feeds vbat_sw, and only the on shifter and the headers sit on raw
       vbat, stacked and long. The sleep bench sets gmin to 1e-15 and averages from 200 us
       after power-down, checked against a later window.
     - Row sleep with 3 seeds at fast_hot in CI. ``make sleep-sweep`` over 0 to 70 C and the
       cell's range (doc/notes/sleep-sweep.md).
   * - DR-6
     - The level shifter might not flip at a 2.8 V cell with vdd at 1.08 V.
     - Medium
     - Stacked long pull-downs against a weak long latch, buffered outputs.
     - Row function at slow_cold (vdd 1.08 V, the ramp reaches 2.8 V) in CI, and the crossings
       at 2.8 V with vdd 1.08 V, sf and fs (``make crossings``, doc/notes/crossings.md).
   * - DR-7
     - A low-gain preamplifier passed the latch's 5 to 7 mV offset to the tap almost whole.
     - High
     - Preamplifier gain at least 20 with positive-feedback loads, 40 um^2 inputs.
     - Rows trip_fall and hysteresis with seeds in CI. The model bench searches the clocked
       offset in place: -0.06 mV at tt without mismatch (row model_offset_tt, at most 1.7 mV),
       -0.41 to 1.30 mV over the nine seeded runs.
   * - DR-8
     - The model took its inputs at the corner's cell voltage, not at the trip.
     - Medium
     - The model's inputs are read in place with the cell at the predicted trip, which the
       bench reaches from a prediction made during the cold settle.
     - Row model_trip with 3 seeds at every corner in CI: the model within 0.7 to 3.0 mV of
       the transistors (limit 10 mV).
   * - DR-9
     - Hold-mode ramps in trip, decide and model came to about 290 CPU-minutes.
     - High
     - Superseded by DR-12.
     - ``.ci/run`` prints its wall and CPU time and fails past 180 CPU-minutes.
   * - DR-10
     - A strobe shorter than a clock was lost, a strobe during busy or a mid-sample reset was
       undefined, and a cell rising before vdd woke the shifters at random.
     - Medium
     - Pulse catcher cleared by busy, strobes during busy ignored, reset released
       synchronously, shifters with a defined state when the cell comes first.
     - Rows dr10_no_sample, dr10_flag_low, dr10_sleep and dr10_novdd_current (vbat_first bench)
       at every corner in CI. The case first showed 0.9 to 9.8 uA drawn while vdd was absent,
       fixed by keepers in ls_up (doc/notes/ls-up-vbat-first-current.md). Row logic_bench covers
       strobes of 1 ns to several cycles, repeated strobes, strobes during busy and rst_n
       asserted mid-sample; row logic_reset (Icarus) finds no unknown output after reset.
   * - DR-11
     - 10 mV at the cell is 3 mV at the tap, and a reference still 1 mV off used a third of it.
     - High
     - vref within 0.3 mV at the decision. The decide bench prints the hold-mode trips beside
       its cold samples.
     - Rows decide and decide_time with 3 seeds at every corner in CI.
   * - DR-12
     - Hold-mode benches at 17 s a settle and 2.6 s a decision overran CI on a 2-core machine.
     - High
     - Budgets are counted in settles and decisions: a predicted trip, then windows of about
       +-15 mV at 1 mV a decision.
     - ``.ci/run`` on a clean clone, twice on the same benches: trip 147 to 165 s and decide
       189 to 212 s a run (18 minutes, 125 CPU-minutes), then trip 158 to 253 s and decide 214
       to 254 s (23 minutes, 156 CPU-minutes; limit 180). Then the start-up fault was aimed at a
       row of one run and four benches got coarser largest steps (doc/notes/sim-bench-steps.md),
       and the model bench, the logic benches and the flow were added: 21 minutes, 149.2
       CPU-minutes, trip up to 229 s, decide up to 266 s and model up to 163 s a run. Under
       CI's full load decide and model miss their planned 3.5 and 2.5 minutes a run; the whole
       CI stays inside its limits.
   * - DR-13
     - Run 1 of the trip bench at 1.60 V set the flag on half the seeds and read tap B as tap A.
     - High
     - The first hold period reads both taps before its first latch edge with the flag at 0, and
       its first decision comes 5 to 14 mV above the falling prediction; a flag set before it
       stops the deck (doc/notes/trip-hold-periods.md).
     - Row trip_fall at every corner with 5 seeds in CI (a missed window fails the run).
   * - DR-14
     - Probed inner nodes lose their names once the core is extracted.
     - Medium
     - tap_a and tap_b are divider ports. Every node a bench probes is a port or is labelled
       on metal.
     - Rows startup_iref, startup_vref, npn_vce, stability and trip_fall on the extracted core
       in CI (a bench that finds no vector fails).
   * - DR-15
     - A preset flag of 1 was lost at the start of a cold sample with the chip in reset.
     - Medium
     - The decide bench releases the flag latch's reset from time 0.
     - Row decide at every corner with seeds in CI (its rise_below case fails if the preset is
       lost).
   * - DR-16
     - The reference's mismatch line (1.06%) was below the first cut's 2.3% over five seeds.
     - Medium
     - The budget uses the measured figures. A 30-seed record of vref decides whether the
       bandgap's matching must improve before the core is drawn.
     - ``make vref-seeds`` (doc/notes/vref-seeds.md) and row trip_fall with 5 seeds in CI.
   * - DR-17
     - The trim search's cold settle at the default code set the flag on a die whose untrimmed
       trip lies above the search's cell, so the search read the rising threshold and ended
       about three steps low.
     - High
     - The search settles at s = -16, at least 6% below s = 0, so its first decision leaves the
       flag at 0; the code then jumps to three steps below the predicted one and rises one step
       at a time, four decisions each. The bench refuses a run whose first decision sets the
       flag.
     - Rows trim_trip and trim_trip_half (three corners, three seeds) in CI's run of 702b9b0,
       ``make trim-seeds`` at e886dad (30 seeds at tt) and the twelve hold-mode crossings of
       ``make crossings`` (doc/notes/trim-seeds.md, doc/notes/crossings.md). Open in CI: the rows
       stand in ``signoff/pending``.
   * - DR-18
     - A blank fuse or a register after reset (trim word 00000) gave the lowest trip, 6% below
       the untrimmed design.
     - High
     - The word is a two's-complement step count; the macro inverts trim[4] (trim_inv), so
       00000 is the untrimmed code 16.
     - Every locked row in CI runs with the trim pins tied low; rows trim_range_low and
       trim_range_high on the drawn divider in CI.
   * - DR-19
     - A dead current reference starves the bandgap's amplifier and the preamplifier, and a
       die whose latch leans to outn then reads the cell as good on every sample.
     - High
     - Planned: ready_h from both the bandgap's core current and a sensed copy of I0, and the
       flag written to 1 when the front end is not ready.
     - Open: not built yet (architecture, Fail-safe flag).
   * - DR-20
     - The trim bench's runs did not fit CI's 180 CPU-minutes.
     - Medium
     - xtrtol 7 was compared again bench by bench and taken by the ramp, startup, charge, sleep
       and model benches, whose figures held. The trip, decide and trim runs at tt stopped with
       it, so the trim bench does not take it and the trip and decide decks take it only in
       their settle and cold samples (doc/notes/sim-xtrtol.md). The trip bench no longer needs
       nominal runs, and a planted trim fault aims at a one-run row. On this machine CI read
       about 30% slower than at 5601d0d for the same work, and with the trim bench it took 227.5
       CPU-minutes. CI's own machine then read e340640 at 220.3, 1.48 times this machine. The
       hold-mode windows now run in two hold periods, the cell taken near each trip during the
       settle count (doc/notes/trip-hold-periods.md), and the core benches factor on KLU
       (doc/notes/sim-klu-core.md). The trim bench and its rows stay outside CI
       (doc/notes/ci-cost.md).
     - Open: ``make trim-check`` and ``make trim-seeds`` outside CI; .ci/run's printed CPU time,
       116.1 CPU-minutes at 20d7309 without the trim bench (about 151 with its 34.7, about 223 at
       the pace of CI's own machine), 149.0 at e9483e4 and 227.5 at 702b9b0 with it.
   * - DR-21
     - At crossings of the specification's ranges the trip bench stopped before its first
       decision: latch_h is lifted to 0.19 to 0.35 V for a few nanoseconds as vbat_sw rises,
       against the bench's 0.3 V check.
     - Medium
     - While vbat_sw rises, x in the latch shifter lags the rail by up to 0.4 V, so out_h has no
       pull-down, and the channels of the comparator's reset PMOS, whose gates are on latch_h,
       couple about 100 nA into it. A weak hold-down in ls_up (sg13_hv NMOS w 0.5u l 2u from
       out_h to vss, gated by in_b from the 1.2 V side) holds out_h low while in is low. latch_h
       now peaks at 17 to 33 mV at wake (doc/notes/ls-up-latch-wake.md).
     - ``make crossings`` at e886dad: the trip, decide, model and trim benches gave their
       figures and met their rows at all twelve hold-mode crossings, sf at 0 C and ss at 0 C
       with bcs passives among them (doc/notes/crossings.md).
   * - DR-22
     - One seed of 30 of the trip bench at tt stopped with "timestep too small" at a Q2 unit of
       the bandgap.
     - Medium
     - The cause is not shown. A thousand times the card's epi charge (qco) or no epi resistance
       (rci) leaves the stop at the same instant, so quasi-saturation is not it; tighter
       tolerances carry the seed through and xtrtol 7 makes stops likelier. Every hold-mode bench
       (trip and decide as commands now, model, trim) reruns a stopped run from t = 0 with
       reltol 5e-5 and without xtrtol, and prints that it did (doc/notes/sim-npn-rerun.md).
     - tests/test_recover.py; ``make trip-seeds`` and ``make trim-seeds`` at e886dad, 30 of 30
       seeds each; the model run at sf_hot_low in ``make crossings`` and the decide run at
       fs_hot_low at bf75d81, each rerun after a stop, the latter with the figures of the run
       that did not stop.
   * - DR-23
     - ``let fell = v(flag)[n] > 0.6`` in the hold-window deck redirected output to a file
       named 0.6, so a falling window that ended without a toggle still ran the rising window,
       and the decide bench's guard could not fire.
     - Medium
     - Comparisons in ``let`` use gt and lt; a falling window that ends without a toggle stops
       the deck with its own message.
     - tests/test_hold_deck.py: the windows run in ngspice on a stub front end whose flag never
       sets and end with that message; no ``let`` in benches/ or model/ compares with < or >.
   * - DR-24
     - The CPU budget did not close through stage 7: xtrtol's saving was counted from an older
       comparison, and the trim bench's cost was not in it.
     - Medium
     - Every saving and cost is measured: xtrtol was compared again bench by bench and taken
       where the figures held (doc/notes/sim-xtrtol.md), and CI's cost is recorded bench by
       bench (doc/notes/ci-cost.md).
     - doc/notes/ci-cost.md, bench by bench for CI's runs of 702b9b0, 7491e23, e9483e4,
       20d7309 and 5de2377 (the comparator and ibias drawn), and the total that .ci/run prints
       (124.9 CPU-minutes at 5de2377; 220.3 for e340640 on CI's own machine, against 149.0
       here for the same benches at e9483e4).
   * - DR-25
     - A schematic fault stops reaching the simulation once its block is drawn.
     - High
     - layout/comparator.py and layout/ibias.py take every size from the schematic, as
       layout/core.py does, and both schematic faults have the build step ``make reduced``, so
       the planted copy draws, extracts and reduces the block again before its row runs.
     - Faults comparator_pair_width (XP2 drawn 18 um wide, row model_offset_tt on the extracted
       circuit) and startup_sensor (XPS drawn at l 2u, row startup_iref_slow) caught in CI with
       both blocks drawn; the comparator's layout fault (one XP1 unit's source on an) fails LVS
       in signoff/kosdip_comparator.toml.
   * - DR-26
     - A settle count of 40 decides before the reference has settled at slow_cold.
     - High
     - Planned: the bandgap's start-up reworked first, and a startup row at 0.3 mV by 35 us.
     - Open: not built yet (architecture, stage 7).
   * - DR-27
     - A recovery that resumed the npn stop from a later instant could not restore the
       sequencer inside d_cosim.
     - Medium
     - A recovery is a full rerun from t = 0 with reltol 5e-5 and without xtrtol. The stopped
       run's deck and logs stay beside the new ones and the figure reruns counts it.
     - tests/test_recover.py, and equal figures from a recovered run and from runs that did not
       stop (doc/notes/sim-npn-rerun.md).
   * - C1
     - The start-up bench could take a drifting reference as final.
     - Medium
     - The bench runs 256 cycles, takes final values just before latch and prints the drift
       over the last 50 us.
     - Rows startup_vref_still and startup_iref_still at every corner with 3 seeds in CI.
   * - C2
     - Block simulations for the model drew other mismatch values than the whole circuit.
     - Medium
     - Every model input comes from the whole kosdip_afe netlist with the trip bench's
       instances, order and seed. Its one added element, a source in series with the
       comparator's input, comes after every other.
     - Row model_trip in CI. ``make model-draws``: vref and tap A of the model bench equal the
       trip bench's to 0.1 uV at the same time point in ten runs, and within 0.12 uV in nine
       runs against the trip bench's two hold periods (doc/notes/model-records.md).
   * - C3
     - The sleep and charge rows read wider than they hold.
     - Low
     - The sleep row names the cell's current and says vdd's is not specified; the charge row
       names settle 64.
     - The datasheet, Electrical characteristics and Operating conditions; README, Results.
