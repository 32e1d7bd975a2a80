kosdip battery discharge monitor
================================

kosdip is a battery discharge monitor hard macro for IHP SG13G2. It runs from a thin-film
lithium cell between 1.45 and 2.8 V and flags the cell as low when it falls below 1.60 V, with
77 to 80 mV of hysteresis. The monitor is sampled and power-gated. Between strobes every analog
block is off and the cell supplies well under 1 nA. A strobe wakes the front end, which settles
from cold for a pin-set number of 1 MHz cycles. A clocked comparator then decides, and the
result is stored in a 1.2 V latch that holds the flag through sleep.

Block diagram
-------------

::

    cell ─┬──────────────────────────────────────┬──────────────────┐
          │                                      │                  │
     ┌────┴─────┐ vbat_sw                   ┌────┴─────┐      ┌─────┴──────┐
     │ vswitch  ├──┬─────────┬────────┐     │ divider  │      │ ls_up (on) │◄── on
     └──────────┘  │         │        │     │ 496 rhigh│      └─────┬──────┘
              ┌────┴───┐ ┌───┴─────┐  │     │ units,   │ vtap       │ on_h, on_hb
              │ ibias  ├►│ bandgap │  │     │ taps A, B├──────┐
              └────────┘ └────┬────┘  │     └────▲─────┘      │
                 pbias        │ vref  │     sel_h│            │
                              │   ┌───┴──────────┴────────────┴──┐
                              └──►│ comparator: preamplifier and │◄── latch_h
                                  │ clocked latch                │
                                  └──────────────┬───────────────┘
    ─────────────────────────────────────────────┼──── outp, outn (cell domain) ────────
      vdd 1.2 V        ┌────────────┐ on, sel,  ┌──┴──────────────┐
      clk 1 MHz ──────►│ sequencer  │ latch,cap │ ls_down: 1.2 V  │──► flag
      strobe, hold ───►│ kosdip_seq ├──────────►│ flag latch      │
      settle, rst_n ──►│            │◄── flag ──┤                 │
                       └────────────┘           └─────────────────┘

The analog blocks are hand-written subcircuits in ``circuits/``. ibias is a resistorless
current reference with its own start-up. The bandgap is a sub-1 V Banba reference (vref about
0.50 V) with 4 and 96 unit npn13G2 transistors. The divider is a string of 496 rhigh units
behind its own header, with tap A at 155 units for the falling trip and tap B at 148 units for
the rising trip at the untrimmed code; five binary groups of 1 to 16 units at its foot, each
shorted by a thick-oxide switch from the 1.2 V trim pins, set the one-time trim (see Trim). The comparator is a PMOS-input preamplifier with a gain of about 27 into a
StrongARM latch whose outputs are both low in reset. Three level shifters raise on, sel and
latch to the cell domain, and ls_down writes the decision into the 1.2 V flag latch while cap
is high. The bandgap, the divider, the comparator and the current reference are drawn, their
matched devices in common-centroid or mirrored form (see Layout).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 68

   * - Pin
     - Direction
     - Domain
     - Function
   * - vbat
     - supply
     - cell
     - Cell, 1.45 to 2.8 V. Supplies every analog block.
   * - vdd
     - supply
     - 1.2 V
     - Logic supply of the sequencer, the level shifters' inputs and the flag latch.
   * - vss
     - supply
     -
     - Ground.
   * - clk
     - input
     - 1.2 V
     - 1 MHz clock, always on.
   * - rst_n
     - input
     - 1.2 V
     - Reset, active low. Asserted at once, released on the clock. Clears the flag.
   * - strobe
     - input
     - 1.2 V
     - Starts a sample on its rising edge. A pulse shorter than a clock is caught. Strobes
       during busy are ignored.
   * - hold
     - input
     - 1.2 V
     - Keeps the monitor on. After the settle count it decides every second cycle and updates
       the flag each time. Used for trip measurements.
   * - settle[7:0]
     - input
     - 1.2 V
     - Settle count in clock cycles before the decision. 0 counts 256.
   * - flag
     - output
     - 1.2 V
     - 1 when the cell is low. Held through sleep.
   * - busy
     - output
     - 1.2 V
     - High while a sample runs.
   * - trim[4:0]
     - input
     - 1.2 V
     - Trim word, static (fuses or a register): a two's-complement step count s from -16 to
       +15. 00000 is the untrimmed design. trim[4] is inverted inside the macro; the other bits
       drive the divider's switch gates directly.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Cell voltage
     - 1.45
     - 2.2
     - 2.8
     - V
   * - Logic supply vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Clock
     -
     - 1
     -
     - MHz
   * - Settle count for the specified decision
     - 64
     -
     - 256
     - cycles

The charge per sample is specified at a settle count of 64. A longer count keeps the front end
on for longer and draws more charge.

The three corners of every table below are tt (27 C, vdd 1.2 V, cell 2.2 V), slow_cold (ss,
0 C, vdd 1.08 V, cell 1.45 V, resistors, capacitors and bipolars wcs) and fast_hot (ff, 70 C,
vdd 1.32 V, cell 2.8 V, bcs). Benches that set the cell themselves (trip, decide, ramp,
vbat_first, model) say so.

A sample, cycle by cycle
------------------------

Cycles count from the first rising clock edge after the strobe, with a settle count of 64.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cycle
     - Action
   * - 0 to 2
     - The strobe is caught and passes a two-flop synchroniser. on rises, and sel takes the
       stored flag, so the comparator sees tap B when the flag is set.
   * - 2 to 66
     - ibias, the bandgap loop, the divider and the preamplifier settle from every node
       discharged.
   * - 66.0
     - latch rises, and the latch regenerates from the preamplifier's output.
   * - 66.5 to 67.0
     - cap is high, strictly inside latch. ls_down copies the decision into the flag latch.
       sel takes the new flag at 67.0.
   * - 67.5
     - latch falls. Both comparator outputs return to 0, which writes nothing.
   * - 68
     - on and busy fall, and every analog block powers down.

The flag is valid when cap falls, 67.0 to 68.0 us after the strobe, depending on the strobe's
phase. In hold the pair of latch and cap repeats every second cycle from cycle 66, and when
hold falls the pending pair completes.

Electrical characteristics
--------------------------

Every figure in this section comes from one CI run: ``.ci/run`` on a clean clone of commit
5de2377 (``signoff run`` on every configuration in ``signoff/``, SIGNOFF PASS on all four). Every bench but the trim bench runs with the trim pins low, at the untrimmed
code. Sources are named as follows.

- Extracted circuit: the whole circuit in ngspice, with the bandgap, the divider, the
  comparator and the current reference taken from their drawn layouts (capacitance extracted,
  reduced by ``layout/reduce.py``) and the level shifters, vswitch and the trim inverter as
  schematics, with estimated wire loads on the nets between blocks. The sequencer runs in
  d_cosim.
- Core alone: the drawn bandgap and divider on signoff's own extraction, without the other
  blocks.
- Block alone: the drawn comparator or current reference on signoff's own extraction, with
  pbias from a bench current (comparator) or three pbias units as the load (ibias).
- Model: the error model of ``model/``, from inputs measured on the extracted circuit.

A row with seeds gives the range of its seeded runs. Where the nominal run is shown separately
it is called nominal.

.. list-table::
   :header-rows: 1
   :widths: 24 16 12 12 12 12 12

   * - Parameter
     - Conditions
     - tt
     - slow_cold
     - fast_hot
     - Limit
     - Bench
   * - Falling trip (V)
     - hold mode, 0.5 mV a decision, 5 seeds
     - 1.5817 to 1.6290
     - 1.5873 to 1.6301
     - 1.5807 to 1.6349
     - 1.5 to 1.7 (stretch 1.55 to 1.65)
     - trip
   * - Hysteresis (mV)
     - 5 seeds
     - 77.8 to 79.9
     - 78.5 to 80.9
     - 77.6 to 80.2
     - 40 to 120
     - trip
   * - Wrong flags
     - 10 mV beyond either trip, cold, settle 64, 3 seeds
     - 0
     - 0
     - 0
     - 0
     - decide
   * - Strobe to flag (us)
     - worst strobe phase of the bench, settle 64, 3 seeds
     - 67.98
     - 67.98
     - 67.98
     - 70
     - decide
   * - Charge per sample (nC)
     - cell 2.2 V, settle 64, 3 seeds
     - 0.215 to 0.237
     -
     -
     - 0.5
     - charge
   * - Sleep current from the cell (nA)
     - cell 2.8 V, 70 C, 3 seeds
     -
     -
     - 0.0679 to 0.0691
     - 1 (stretch 0.1)
     - sleep
   * - Current reference start-up (us)
     - to 2%, every node discharged, 3 seeds
     - 6.8 to 7.7
     - 14.4 to 15.5
     - 6.5 to 7.4
     - 60
     - startup
   * - Bandgap start-up (us)
     - to 1 mV, every node discharged, 3 seeds
     - 29.5 to 31.4
     - 45.1 to 46.8
     - 28.6 to 33.1
     - 60
     - startup
   * - vref, nominal (V)
     - end of a 256-cycle sample
     - 0.49973
     - 0.50075
     - 0.50069
     -
     - startup
   * - Reference current, nominal (nA)
     - end of a 256-cycle sample
     - 196.0
     - 163.2
     - 237.7
     -
     - startup
   * - Largest npn13G2 VCE (V)
     - over a whole sample
     - 0.656
     - 0.666
     - 0.585
     - 1.5
     - startup
   * - Bandgap loop phase margin (deg)
     - loop opened at ng_amp
     - 57.5
     - 52.4
     - 65.7
     - 45 min
     - stab
   * - Toggle errors
     - six strobes on a ramp from 1.45 to 2.8 V and back
     - 0
     - 0
     - 0
     - 0
     - ramp
   * - cap's fall to latch_h's fall (ns)
     - smallest of the ramp's six samples
     - 514.3
     - 516.1
     - 514.5
     - above 0
     - ramp
   * - Cell current with vdd absent (nA)
     - cell up 40 us before vdd, no strobe
     - 0.0051
     - 0.0015
     - 0.077
     - 1
     - vbat_first
   * - Falling trip, core alone (V)
     - vref/kA, cell at 1.60 V, 5 seeds a corner
     - 1.5695 to 1.6214 over the three corners
     -
     -
     - 1.5 to 1.7
     - core

In sleep the vdd pin also draws current, because the flag latch, the level shifters' input
inverters and the trim inverter stay powered. That current is not in the sleep row and is not
specified.

.. figure:: trip.png

   Falling and rising trips at every corner, five seeds each (trip bench, extracted circuit). Drawn by ``doc/plots.py`` from the CI run above.

.. figure:: startup.png

   vref and the reference current from every node discharged, nominal run at each corner
   (startup bench, extracted circuit). The dashed line is the first latch edge at settle 64. Drawn
   by ``doc/plots.py`` from the CI run above.

.. figure:: sleep.png

   Cell current after a sample at fast_hot, three seeds (sleep bench, extracted circuit). The sleep
   figure is the mean over the shaded window, checked against the next 100 us. Drawn by
   ``doc/plots.py`` from the CI run above.

Trim
----

The untrimmed falling trip spreads with the bandgap's mismatch. A one-time trim of the
divider's ratio, set at test at 27 C, brings each die to within 1% of 1.600 V at every corner.

The word trim[4:0] is a two's-complement step count s from -16 to +15, and the divider's code is
s + 16. Five groups of 1, 2, 4, 8 and 16 rhigh units sit at the string's foot, below both taps;
a code bit of 1 shorts its group through an sg13_hv NMOS (w 48u, l 0.45u, four fingers), so
every step of s removes one unit below both taps and raises both trips. trim[4] is inverted by
a 1.2 V inverter on vdd, so the all-zero word is code 16, the untrimmed design, and the other
bits drive their switch gates directly: the switches' sources lie within 0.2 V of vss, their
thick-oxide gates draw nothing, and nothing in the cell's domain is a 1.2 V device. A step moves
the trips by 0.39 to 0.54% of the trip in nominal units, smallest at s = -16 and largest at s = +15,
because the share of a unit grows as the units below the taps fall.

The divider's trim rows come from the drawn divider alone on signoff's extraction (core
configuration, trim_dc bench, three seeds at each corner, CI's run above): vref settles for
120 us, then the code counts from 0 to 31, 20 us a code, and both taps are read at the end of
each.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - Step of both trips, every code (% of the trip)
     - 0.380 to 0.560
     - 0.377 to 0.564
     - 0.379 to 0.563
     - 0.25 to 0.6
   * - Range below s = 0, at s = -16 (%)
     - 6.42 to 6.44
     - 6.42 to 6.44
     - 6.42 to 6.44
     - 6 min
   * - Range above s = 0, at s = +15 (%)
     - 7.32 to 7.34
     - 7.32 to 7.33
     - 7.32 to 7.33
     - 6 min
   * - Hysteresis over all codes (mV)
     - 62.6 to 89.7
     - 62.7 to 89.7
     - 62.7 to 90.1
     - 40 to 120
   * - Switch drop at s = +15 over a unit's (%)
     - 1.37 to 1.39
     - 1.58 to 1.61
     - 1.66 to 1.70
     - 5 max

The hysteresis follows the code: on the core alone it is about 63 mV at s = -16, 74 mV at
s = 0 and 90 mV at s = +15, since tap B lies a fixed 7 units below tap A (the whole circuit's
at s = 0 is 77.6 to 80.9 mV, trip bench).

Trim procedure at test, 27 C, as the trim bench runs it:

1. Hold the cell at 1.600 V less half a step (1.5964 V) through at most 100 ohm, set
   s = -16 (word 10000) and raise hold. After the settle count the monitor decides every
   second cycle with the flag at 0, since s = -16 lies at least 6% below the untrimmed trip.
2. Raise s one step at a time, each held for at least four decisions, until the flag sets.
   The bench jumps first to three steps below the code that vref and tap A, read in
   simulation, predict; a tester without those nodes starts at s = -16.
3. Check the set from cold: drop hold, pulse rst_n to clear the flag, and raise hold again at
   the same s. A set within four decisions confirms s; none means the set came from the tap's
   recovery after a carry in the word (doc/notes/trim-search-false-set.md), and the check
   repeats one step up, the word changing while the monitor is off.
4. Program the confirmed s. In the trim bench's runs below, its falling trip lay within
   3.75 mV of 1.600 V at 27 C.

Trimmed accuracy, from the trim bench on the whole circuit with its drawn blocks extracted, outside CI
(doc/notes/trim-seeds.md, doc/notes/crossings.md):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run
     - Falling trip (V)
     - Error from 1.600 V (mV)
     - Rows
   * - CI's run of 702b9b0, whose configuration then held the trim bench: tt, slow_cold,
       fast_hot, 3 seeds each
     - 1.59659 to 1.60232
     - -3.41 to +2.32
     - trim_trip (1.584 to 1.616 V) and trim_trip_half (1.592 to 1.608 V) met
   * - ``make trim-seeds`` at e886dad and 20d7309: 30 seeds at tt
     - 1.59625 to 1.60375
     - -3.75 to +3.75, sigma 2.34
     - both met on every seed
   * - ``make crossings`` at e886dad: twelve crossings, no mismatch
     - 1.59993 to 1.60367
     - -0.07 to +3.67
     - both met at every crossing
   * - ``make crossings`` at fbc9006, comparator and ibias drawn: twelve crossings, no mismatch
     - 1.59980 to 1.60361
     - -0.20 to +3.61
     - both met at every crossing

The 30 seeds took codes from s = -5 to +5. At 70 C the trimmed trip lies 3.4 to 3.7 mV above
1.600 V at the crossings, because the search runs at 27 C and the predicted trip rises by about
4 mV from 27 to 70 C. The trim bench's rows are not in CI: with its nine runs CI's run of
702b9b0 took 227.5 CPU-minutes against a budget of 180 (doc/notes/ci-cost.md), and they stand
in ``signoff/pending``.

Error model
-----------

The model predicts the falling trip as (vref + Vos)/kA and the rising trip as (vref + Vos)/kB.
Its inputs are measured by the model bench on the whole circuit with the trip bench's elements,
order and seed, so every mismatch draw is the trip bench's, at the cell voltage of the predicted
trip. vref, kA and kB are read in place, and Vos is the comparator's clocked offset, found by an
eight-decision search through a source in series with the comparator's input. The transistors'
falling trip for the comparison comes from a hold-mode window of +-12 mV around the model's trip
in the same transient, at 2 mV a decision down to 4 mV above it and 1 mV a decision below.

The noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in
transient, so the comparator's input noise is taken from .noise of the preamplifier and the
divider at one operating point with the monitor on and the latch low, integrated from 1 Hz to
1 GHz. The latch's own noise and the sampling are not represented. The chance of a wrong
decision with the cell 10 mV from the trip follows from that sigma through kA.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 10 10 10 10 10 10

   * - Run
     - Model trip (V)
     - Transistors (V)
     - Error (mV)
     - vref (V)
     - kA
     - Vos (mV)
     - Noise at the cell (mV rms)
     - Wrong decision at 10 mV
   * - tt nominal
     - 1.59899
     - 1.59745
     - 1.54
     - 0.49998
     - 0.31239
     - -0.47
     - 1.18
     - 1e-17
   * - tt seeds 1, 2, 3
     - 1.63066, 1.61867, 1.61750
     - 1.62719, 1.61729, 1.61618
     - 3.47, 1.38, 1.32
     - 0.50783, 0.50619, 0.50593
     - 0.31213, 0.31261, 0.31245
     - 1.15, -0.18, -0.54
     - 1.15, 1.17, 1.25
     - 2e-18, 5e-18, 6e-16
   * - slow_cold seeds 1, 2, 3
     - 1.63300, 1.62217, 1.61865
     - 1.62901, 1.61936, 1.61598
     - 3.99, 2.81, 2.67
     - 0.50842, 0.50716, 0.50615
     - 0.31215, 0.31262, 0.31243
     - 1.31, -0.04, -0.43
     - 1.27, 1.29, 1.42
     - 2e-15, 6e-15, 8e-13
   * - fast_hot seeds 1, 2, 3
     - 1.63556, 1.62167, 1.62479
     - 1.63348, 1.62065, 1.62379
     - 2.08, 1.02, 1.00
     - 0.50947, 0.50723, 0.50818
     - 0.31213, 0.31260, 0.31244
     - 1.03, -0.29, -0.52
     - 1.00, 1.00, 1.05
     - 6e-24, 1e-23, 8e-22

The limit on the error is 10 mV (row model_trip, met at every corner with its three seeds). The
model lies 1.0 to 4.0 mV above the transistors in every run, because the preamplifier lags the
window's 1 mV steps while vref sags with the falling cell. The comparator's systematic offset at
tt without mismatch is held within 1.7 mV (row model_offset_tt). With the comparator drawn the
offset found in place reads -0.47 mV at tt nominal against +0.09 mV with it as a schematic, while
the transistors' trips did not move and the comparator alone reads 0.00 mV; the likeliest cause
is vref's kick at the latch edge, where the search reads its input (doc/notes/model-offset-drawn-comparator.md).

.. figure:: model.png

   The model's falling trip beside the transistors', three seeds a corner (model bench). Drawn
   by ``doc/plots.py`` from the CI run above.

A year of hourly samples, 8760 samples and a year of sleep, was computed outside CI by ``make
model-records`` from the charge and sleep benches at each corner's own cell (nominal runs): 58.5
uC at tt, 38.2 uC at slow_cold and 2215 uC at fast_hot, where the 70 pA sleep current
dominates. The false-decision curve is recorded in the same run (doc/notes/model-records.md).

Sequencer
---------

The sequencer (``rtl/kosdip_seq.sv``) is judged on its own by three command benches, each run
once.

.. list-table::
   :header-rows: 1
   :widths: 30 40 15 15

   * - Check
     - What runs
     - Result
     - Limit
   * - Logic bench failures
     - Icarus, 44 cases around a behavioural front end
     - 0
     - 0
   * - Unknown outputs after reset
     - Icarus, 181 checks on two copies, clock stopped and running
     - 0
     - 0
   * - Worst slack, slow corner (ns)
     - routed block, sg13g2_stdcell slow_1p08V_125C, 5% derate
     - 0.375 (hold)
     - 0 min
   * - Worst slack, fast corner (ns)
     - routed block, fast_1p32V_m40C, 5% derate
     - 0.098 (hold)
     - 0 min
   * - Routing and DRC violations
     - router markers, antenna check, the kit's minimal KLayout deck with density rules on the
       filled block
     - 0
     - 0

The logic bench covers settle counts of 0 (256 cycles), 1, 64 and 255, hold raised and dropped at
each phase of a sample, strobes from 1 ns to 100 us, repeated strobes and strobes during busy,
rst_n asserted mid-sample and released between edges or on an edge, and a preset flag kept
through the sequencer's reset. In every sample it checks that cap lies strictly inside latch, that
the flag moves only while cap is high, that sel holds from latch's rise until cap has fallen, that
the first hold decision follows the settle count, and that on and busy fall 68 cycles after the
strobe's first rising edge. The front end is behavioural (60 us to settle, 150 ns through the
level shifters, 200 ns to decide), so the bench judges the logic's timing, not the circuit's.

The flow is the kit's stock OpenROAD flow (``flow/``, ``make flow``) at 25% utilisation on a
124 um square die, one thread. clk is constrained at 1 MHz. strobe clocks only the pulse catcher
and is treated as an asynchronous clock, with both crossings bounded to 10 ns. Every free site
is filled with decap and filler cells before detailed routing, and the kit's Activ, GatPoly and
metal fill macros fill the final layout, so that the density rules can be judged on the block.
The same parasitics serve both corners, and the flow's own LVS is not run.

Layout
------

.. figure:: layout_divider.png

   The divider, drawn by ``layout/core.py`` and plotted by ``layout/plot.py``.

.. figure:: layout_bandgap.png

   The bandgap, drawn by ``layout/core.py`` and plotted by ``layout/plot.py``.

.. figure:: layout_comparator.png

   The comparator, drawn by ``layout/comparator.py`` and plotted by ``layout/plot.py``: the
   input pair at the top in its own well, the PMOS row and the bus, the NMOS latch row, and the
   long loads at the bottom.

.. figure:: layout_ibias.png

   The current reference, drawn by ``layout/ibias.py`` and plotted by ``layout/plot.py``: the
   mirror row at the top, M4's sixteen units about M3 along the bottom.

Each script takes every size from the block's schematic. Q1's four npn13G2 units sit at the
centre of the 96 Q2 units inside a ring of 44 dummies. In the divider the 1-unit trim group sits at the middle of the centre
column with the tap segment around it; each other trim group is split in halves between two
columns mirrored through the centre, which the segment below tap B fills out; that segment's
whole columns are spread in mirrored pairs, and the segment above tap A takes the other columns.
The comparator's input devices are four units each in two rows (DABBAD over DBAABD) with
dummies on tail, and its loads, latch and resets are mirrored about one axis; ap and an are
wired as mirror images, within 0.4% on every extracted capacitor. In ibias M3 sits at the centre
of M4's sixteen units, and the mirror row is dummy, PH, P0, PG, PS, dummy, with P0 and PG single
4u/8u devices like every pbias consumer.

.. list-table:: Drawn blocks
   :header-rows: 1

   * - Block
     - Configuration
     - Area (um^2)
     - Devices matched in LVS
     - Own rows
   * - bandgap
     - kosdip_core
     - 135,157
     - 155
     - core_trip (with the divider)
   * - divider
     - kosdip_core
     - 32,367
     - 63
     - core_trip, trim_dc rows
   * - comparator
     - kosdip_comparator
     - 4,216
     - 30
     - comparator_offset, comparator_decide
   * - ibias
     - kosdip_ibias
     - 5,179
     - 34
     - ibias_start, ibias_current

Every drawn block passes the kit's KLayout DRC deck and matches its schematic in LVS (netgen)
in CI. The areas are signoff's figures (``CELL.area_um2``) and include each block's substrate
ring.

The comparator and the current reference have rows of their own on signoff's extraction, with
no mismatch, in CI's run above. The comparator bench takes pbias from 200 nA into a unit PMOS
diode, holds inn at 0.50 V and ramps inp from 4 mV below it to 4 mV above and back, 0.1 mV a
decision, with latch_h high for 1.5 us every 2 us as in hold mode. Each input is driven through
its source's resistance in the whole circuit (720 kohm for tap A, 1.9 Mohm for vref) and read
ahead of it; the offset is the mean of the two toggles. Read at the comparator's pins instead (a
variant of the bench, not kept), the offset was -0.65 to -0.93 mV, the kickback's mean drop
across the two resistances. The ibias bench starts the reference from every node discharged, its rail rising in
0.2 us as vswitch gives it, with the three pbias units of the bandgap and the comparator as the
load; its start-up is timed from on.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - Comparator clocked offset (mV)
     - 0.00
     - 0.00
     - 0.00
     - +-1.7
   * - Comparator decision time, worst of 160 (ns)
     - 41.9
     - 55.4
     - 55.3
     - 200
   * - Comparator current from vbat_sw (uA)
     - 0.54
     - 0.45
     - 0.75
     -
   * - Current reference start-up to 2% (us)
     - 4.8
     - 8.7
     - 4.5
     - 15
   * - Reference's own current (uA)
     - 0.493
     - 0.410
     - 0.597
     - 0.6
   * - Unit current delivered (nA)
     - 196.2
     - 163.2
     - 238.1
     -

The comparator's current includes its two pbias units (twice the bench's 200 nA, more at the
cell's 2.8 V at fast_hot) and the latch's charge; it is printed, not judged. On a rail that
rises in 1 us instead of 0.2 us the reference's start-up lets go before the loop holds, and at
slow_cold it then takes 33 us on the schematic (doc/notes/ibias-startup-rail.md).

Records outside CI
------------------

These runs are make targets outside CI. Each is recorded in a note in ``doc/notes/``.

.. list-table::
   :header-rows: 1
   :widths: 25 50 25

   * - Target
     - Result
     - Source
   * - ``make vref-seeds``
     - vref sigma 1.71% over 30 seeds at tt
     - schematic
   * - ``make crossings``
     - eight crossings of the specification's ranges for the blocks' benches, and twelve for
       the trip, decide, model and trim benches, at e886dad; every figure within its row, the
       stability bench at ss_bcs once its nodesets held the shifters' states (702b9b0); every
       crossing again at fbc9006 with the comparator and ibias drawn, every figure within its
       row (one model run recovered from the npn stop)
     - extracted circuit
   * - ``make sleep-sweep``
     - sleep current at fast_hot over 0 to 70 C and 1.45 to 2.8 V, 70 pA at worst
     - extracted circuit
   * - ``make lag``
     - the trip bench's ramp lag, 1.2 mV falling and 1.1 mV rising at tt (f633609)
     - extracted circuit
   * - ``make model-records``
     - a year of hourly samples at each corner, and the wrong-decision curve
     - model, extracted circuit
   * - ``make model-draws``
     - the model bench's mismatch draws beside the trip bench's, vref within 0.12 uV in nine
       runs (5975260)
     - extracted circuit
   * - ``make trip-seeds``
     - the untrimmed falling trip over 30 seeds at tt, 1.5548 to 1.6354 V, sigma 22.0 mV, every
       seed through without a rerun (fbc9006, comparator and ibias drawn; new draws)
     - extracted circuit
   * - ``make trim-check``
     - trim_trip and trim_trip_half at three corners, three seeds each (last run at 643a509;
       the same runs were in CI's run of 702b9b0)
     - extracted circuit
   * - ``make trim-seeds``
     - the trimmed falling trip over 30 seeds at tt, 1.59625 to 1.60375 V (e886dad, and the same
       codes and trips at 20d7309)
     - extracted circuit

Open items
----------

Nothing of the specification is open. ``signoff/pending`` holds the trim bench's two rows
(trim_trip and trim_trip_half, run outside CI by ``make trim-check`` and ``make trim-seeds``
because CI's budget has no room for them) and the design review's open findings DR-19, DR-20
and DR-26. Six planted faults are caught in the CI run above: a start-up sensor sized at l 2u
(startup_iref_slow, 119.2 us against 60 us) and one preamplifier input device sized 18 um wide
(model_offset_tt, 4.86 mV against 1.7 mV), each drawn again from the patched schematic and
extracted in the planted copy; cap moved to the rising clock edge (logic_bench, 137 failures);
the divider's tap switches drawn crossed (LVS of the divider); one comparator input unit's
source drawn on an (LVS of the comparator); and the gates of trim bits 1 and 2 swapped
(trim_step_tt, a step of -1.56%).

CI's run above took 20 min 14 s and 124.9 CPU-minutes of its 180, alone on the 8 cores, against
121.8 for a5fd3ca with the comparator and ibias as schematics. The trip and decide benches find
each trip in a hold period of its own, the cell taken near the trip during the settle count, and
the core benches factor on KLU (doc/notes/trip-hold-periods.md, doc/notes/sim-klu-core.md). CI's own machine read e340640 at 220.3, 1.48 times this machine, and
with the trim bench inside, the run of 702b9b0 took 227.5 here (doc/notes/ci-cost.md). No run of
CI stopped at the npn13G2 units; a hold-mode run that stops is run again from t = 0 at reltol
5e-5 and says so (DR-22, doc/notes/sim-npn-rerun.md).

What was not shown: the rising trip is predicted by the model but not compared with the
transistors; the noise figures are estimates from .noise; the order of cap's fall and sel's
arrival at the tap was not measured in the whole circuit; the cause of the npn13G2 stop is not
shown (DR-22); and the trim's step and range come from the divider alone, while the whole
circuit's trimmed trip comes from the trim bench outside CI.
