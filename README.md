# kosdip

kosdip is a battery discharge monitor hard macro for an IHP SG13G2 medical patch chip. It runs
from a thin-film lithium cell (1.45 to 2.8 V) and is a sampled, power-gated monitor, so every
analog block is off between strobes. A strobe wakes it, and the front end settles from cold for
a pin-set count of 1 MHz cycles. A clocked comparator then decides the cell against a falling
trip of 1.60 V with hysteresis, and the flag is stored in a 1.2 V latch that holds it through
sleep. Between samples the monitor draws well under 1 nA from the cell.

Every block is a transistor-level subcircuit, and the sequencer runs inside ngspice. The
bandgap, the divider, the comparator and the current reference are drawn, and every
whole-circuit bench simulates them extracted. An
error model predicts the trip from vref, the tap ratios and the comparator's clocked offset,
measured in place, and the sequencer is judged on its own by a self-checking testbench, a reset
test and the kit's stock OpenROAD flow. A one-time trim of the divider's ratio (trim[4:0], a
two's-complement step count, set at test at 27 C) brings the falling trip to within 1% of
1.600 V. What is not met or not built yet is listed in `signoff/pending`.

## Block diagram

```
 cell --100R-- vbat ─┬──────────────────────────────┬─────────────────────────┐
                     │                              │                         │
               ┌─────┴─────┐ vbat_sw           ┌────┴──────┐           ┌──────┴──────┐
   on_hb ─────►│ vswitch   ├──┬──────┬───────┐ │ divider   │           │ ls_up (on)  │◄── on
               └───────────┘  │      │       │ │ own PMOS  │ vtap      │ 1.2V -> vbat│──► on_h, on_hb
                         ┌────┴──┐ ┌─┴─────┐ │ │ header,   ├──────┐    └─────────────┘
                         │ ibias │ │bandgap│ │ │ rhigh,    │      │
                         │ Oguey ├►│ Banba ├─┼─┼─ 2 taps   │      │    ls_up x2 on vbat_sw:
                         └───────┘ └───┬───┘ │ └─────▲─────┘      │    sel -> sel_h, latch -> latch_h
                           pbias       │vref │  sel_h│            │
                                       │   ┌─┴───────┴────────────┴──┐
                                       └──►│ comparator: PMOS preamp │◄── latch_h
                                           │ + clocked latch         │
                                           └────────────┬────────────┘
 ───────────────────────────────────────────────────────┼ outp, outn (vbat_sw level) ──────
   vdd 1.2 V           ┌──────────────┐ on, sel,   ┌────┴──────────────┐
   clk 1 MHz ─────────►│ kosdip_seq   │ latch, cap │ ls_down: 1.2 V    │──► flag (held in sleep)
   strobe, hold ──────►│ (SV; d_cosim ├───────────►│ output latch      │
   settle[7:0], rst_n ►│  in ngspice) │◄── flag ───┤                   │
                       └──────────────┘            └───────────────────┘
```

## Blocks and ports

Each block is one hand-written SPICE subcircuit in `circuits/`, with the reason for each size
beside the device. `circuits/kosdip_afe.spice` wires them, with estimated loads on the wires
between blocks. Battery-domain devices are sg13_hv MOS, npn13G2 and rhigh, and lv MOS sit only
on vdd.

| cell | ports | job |
|---|---|---|
| vswitch | vbat vss on_h on_hb vbat_sw | master header: two stacked sg13_hv PMOS make the switched rail, and an NMOS holds it at 0 when off |
| ibias | vbat_sw vss on_h on_hb pbias | Oguey-style resistorless current reference with start-up; pbias sets 200 nA in a unit PMOS (w=4u l=8u) |
| bandgap | vbat_sw vss on_h on_hb pbias vref ng_amp ng | sub-1 V Banba reference with resistive subdivision, 4 : 96 unit npn13G2, own start-up, vref about 0.50 V; the loop closes in kosdip_afe (ng_amp joined to ng), so the stab bench can open it |
| divider | vbat vss on_hb sel_h sel_hb t4 t3 t2 t1 t0 vtap tap_a tap_b | string of 496 rhigh units at the untrimmed code behind its own PMOS header; tap A (vref/1.60) or, with the stored flag, tap B (vref/1.68); five binary trim groups of 1 to 16 units at its foot, each shorted by an sg13_hv NMOS whose gate takes a trim bit at 1.2 V |
| trim_inv | vdd vss in out | 1.2 V inverter on vdd for trim[4], so the all-zero trim word is the untrimmed code |
| comparator | vbat_sw vss on_h on_hb pbias inp inn latch_h outp outn | PMOS-input preamplifier with positive-feedback loads (gain about 27) into a StrongARM latch; outp high means the cell is low, and both outputs are 0 in reset |
| ls_up | vdd vsup vss in out_h out_hb | cross-coupled level shifter from 1.2 V to vsup with buffered outputs and keepers, so out_h is 0 when vsup comes before vdd; three copies (on on vbat, sel and latch on vbat_sw) |
| ls_down | vdd vss rst_n cap inp_h inn_h flag flag_b | 1.2 V flag latch, written only while cap is high and only on the side whose comparator output is high; rst_n clears it |

The sequencer `rtl/kosdip_seq.sv` (inputs clk, rst_n, strobe, hold, settle[7:0], flag; outputs
on, sel, latch, cap, busy) runs in the benches through ngspice's d_cosim. Verilator compiles it
through the wrapper `rtl/kosdip_seq_cosim.v`, which has one input and one output vector. The
macro's trim pins trim[4:0] go to `kosdip_afe` directly; every bench but the trim bench ties
them low.

## Drawn blocks

Four of the seven blocks are drawn, each by a short klayout.db script that places the kit's
PCells (`make gds`) and takes every size from the block's schematic, so a patched schematic draws
a patched layout. Wires are straight runs that the scripts place themselves, with no router.

`layout/core.py` draws the bandgap and the divider with the kit's PCells and its fixed npn13G2
cell. Q1's four units sit at the centre of the 96 Q2 units inside a ring of 44
dummies. In the divider the 1-unit trim group sits at the middle of the centre
column with the tap segment around it; each other trim group is split in halves between two
columns mirrored through the centre, which the segment below tap B fills out; that segment's
whole columns are spread in mirrored pairs, and the segment above tap A takes the other columns. The bandgap's R1,
R2 and R4 units are spread across two rows with end dummies.

`layout/comparator.py` draws the comparator. The input pair is four units a device in two rows
(DABBAD over DBAABD, D a dummy on tail) in a well of its own on tail; the loads, the latch and
the resets are mirrored about one axis, and ap and an are wired as mirror images with every
other net spanning both halves, so the clocked offset without mismatch reads 0.00 mV on the
extraction at the three corners (doc/notes/layout-comparator-balance.md).
`layout/ibias.py` draws the current reference: M4's sixteen units in one row with M3 at its
centre and dummies at its ends, and the mirror as dummy, PH, P0, PG, PS, dummy, where P0 and PG
are single 4u/8u devices, the geometry of every pbias consumer (doc/notes/layout-ibias-unit-width.md).

Every drawn block passes the kit's KLayout DRC deck and matches its schematic in LVS, in its own
analog configuration: `signoff/kosdip_core.toml` (bandgap and divider), `signoff/kosdip_comparator.toml`
and `signoff/kosdip_ibias.toml`, each with rows on its blocks alone, judged on signoff's own
extraction. For the whole-circuit benches each extraction is reduced by `layout/reduce.py` (`make
reduced`): the core's series rhigh units are joined into elements, because 550 separate units
made each bench six times slower; fingers of one schematic device are joined, the schematic's own
units stay units, and each device takes the name of its schematic twin, so the benches probe
it by name. The estimated wire loads in `circuits/kosdip_afe.spice` all sit on nets between
blocks, the routes of a floorplan that is not drawn yet, so they stay; none stood for wiring
inside a drawn block.

![divider](doc/layout_divider.png)
![bandgap](doc/layout_bandgap.png)
![comparator](doc/layout_comparator.png)
![ibias](doc/layout_ibias.png)

## Results

The table is CI's `signoff run` of every configuration in `signoff/` on a clean clone of commit
5de2377 (`.ci/run`: all four SIGNOFF PASS; 20 min 14 s wall and 124.9 CPU-minutes of its 180 on
8 cores, alone on the machine; doc/notes/ci-cost.md). In the whole-circuit benches the bandgap,
the divider, the comparator and the current reference are the extracted layout (capacitance
only, reduced by `layout/reduce.py`) and the level shifters, vswitch and the trim inverter are
schematics, with estimated wire loads on the nets between blocks and the trim pins low (the
untrimmed code). The model's figures are computed from inputs measured on that circuit. The
corners are tt (27 C, vdd 1.2 V, cell 2.2 V), slow_cold (ss, 0 C, vdd 1.08 V, cell 1.45 V,
passives wcs) and fast_hot (ff, 70 C, vdd 1.32 V, cell 2.8 V, passives bcs). A row with seeds
runs fixed-seed mismatch. The trip, decide, ramp, vbat_first and model benches set the cell
themselves. The datasheet (`doc/datasheet.rst`) gives the same figures with their plots. The
trip and decide benches find each trip in a hold period of its own, the cell taken near the trip
during the settle count (doc/notes/trip-hold-periods.md). With the comparator and ibias drawn the
seeds draw other values than before, so the mismatch rows are new draws and not compared die by
die. CI's own machine read e340640 at 220.3 CPU-minutes, 1.48 times this machine.

| row | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| trip_fall, 5 seeds | 1.5 to 1.7 V | 1.5817 to 1.6290 | 1.5873 to 1.6301 | 1.5807 to 1.6349 | trip |
| trip_fall_50mv (stretch), 5 seeds | 1.55 to 1.65 V | met | met | met | trip |
| hysteresis, 5 seeds | 40 to 120 mV | 77.8 to 79.9 | 78.5 to 80.9 | 77.6 to 80.2 | trip |
| decide, 3 seeds: wrong flags | 0 | 0 | 0 | 0 | decide |
| decide_time, 3 seeds | 70 us | 67.98 | 67.98 | 67.98 | decide |
| charge, settle 64, 3 seeds | 0.5 nC | 0.237 | | | charge |
| sleep (cell current), 3 seeds | 1 nA (stretch 0.1) | | | 0.0691 | sleep |
| model_trip, 3 seeds: model less transistors | 10 mV | 3.47 | 3.99 | 2.08 | model |
| function_tt, function: toggle errors | 0 | 0 | 0 | 0 | ramp |
| startup_iref, 3 seeds | 60 us | 7.7 | 15.5 | 7.4 | startup |
| startup_vref, 3 seeds | 60 us | 31.4 | 46.8 | 33.1 | startup |
| startup_vref_still, startup_iref_still, 3 seeds | 0.1 mV, 0.2% | 0 | 0, 0.00005% | 0 | startup |
| npn_vce | 1.5 V | 0.656 | 0.666 | 0.585 | startup |
| stability: phase margin | 45 deg | 57.5 | 52.4 | 65.7 | stab |
| logic_bench: failures | 0 | 0 | | | logic (Icarus) |
| logic_reset: unknown outputs | 0 | 0 | | | reset (Icarus) |
| flow_slack_slow, flow_slack_fast | 0 ns | 0.375 (slow corner), 0.098 (fast corner) | | | flow |
| flow_violations | 0 | 0 | | | flow |
| model_offset_tt: clocked offset without mismatch | +-1.7 mV | -0.472 | | | model |
| dr1_cap_inside_latch | > 0 ns | 514.3 | 516.1 | 514.5 | ramp |
| dr2_first_hold_decision, 5 seeds | 64 us | 67.49 | 67.49 | 67.49 | trip |
| startup_iref_slow | 60 us | | 15.9 | | startup |
| dr10_no_sample: on_h pulses, cell before vdd | 0 | 0 | 0 | 0 | vbat_first |
| dr10_flag_low | 0.3 V | 0.01 mV | 0.08 mV | 0.01 mV | vbat_first |
| dr10_novdd_current, dr10_sleep | 1 nA | 0.0051 | 0.0015 | 0.077 | vbat_first |
| core_trip (kosdip_core, signoff's extraction), 5 seeds | 1.5 to 1.7 V | 1.5695 to 1.6214 over the three corners | | | core |
| trim_step (kosdip_core), 3 seeds, every code | 0.25 to 0.6% | 0.380 to 0.560 | 0.377 to 0.564 | 0.379 to 0.563 | trim_dc |
| trim_step_tt (kosdip_core), no mismatch, every code | 0.25 to 0.6% | 0.385 to 0.538 | | | trim_dc |
| trim_range_low, trim_range_high (kosdip_core), 3 seeds | 6% min | 6.42, 7.32 | 6.42, 7.32 | 6.42, 7.32 | trim_dc |
| trim_hysteresis (kosdip_core), 3 seeds, every code | 40 to 120 mV | 62.6 to 89.7 | 62.7 to 89.7 | 62.7 to 90.1 | trim_dc |
| trim_switch_ron (kosdip_core), 3 seeds | 5% of a unit | 1.39 | 1.61 | 1.70 | trim_dc |
| comparator_offset (kosdip_comparator), no mismatch | +-1.7 mV | 0.00 | 0.00 | 0.00 | comparator |
| comparator_decide (kosdip_comparator) | 200 ns | 41.9 | 55.4 | 55.3 | comparator |
| ibias_start (kosdip_ibias) | 15 us | 4.8 | 8.7 | 4.5 | ibias |
| ibias_current (kosdip_ibias) | 0.6 uA | 0.493 | 0.410 | 0.597 | ibias |

The worst of each row is shown, or the range where the row has seeds. Every drawn block passes
DRC and LVS, and the six planted faults are caught: an ibias start-up sensor sized at l 2u
(startup_iref_slow, 119.2 us), a preamplifier input device sized 18 um wide (model_offset_tt,
4.86 mV), both drawn again from the patched schematic and extracted in the planted copy, cap
moved to the rising clock edge (logic_bench), the divider's tap switches drawn crossed (LVS),
one comparator input unit's source drawn on an (LVS) and two trim bits' gates swapped
(trim_step_tt).

The trim bench (outside CI; its rows stand in `signoff/pending`, since with its nine runs CI's
run of 702b9b0 took 227.5 CPU-minutes against 180, and at the pace of CI's own machine they would
still exceed it): in that run trim_trip (1.584 to 1.616 V)
and trim_trip_half (1.592 to 1.608 V) were met at the three corners with three seeds, 1.59659
to 1.60232 V; `make trim-seeds` at e886dad trimmed 30 seeds at tt to 1.59625 to 1.60375 V (sigma
2.34 mV), against an untrimmed 1.5648 to 1.6323 V (sigma 17.7 mV) over the same seeds (`make
trip-seeds`; doc/notes/trim-seeds.md, doc/notes/trip-seeds.md).

Records outside CI, each in a note in `doc/notes/`: vref over 30 seeds at tt (`make
vref-seeds`, sigma 1.71% on the schematic), the crossings of the specification's ranges (`make
crossings`), the sleep current over temperature and the cell's range (`make sleep-sweep`), the
trip bench's ramp lag (`make lag`, 1.2 mV falling and 1.1 mV rising at tt), a year of hourly
samples and the wrong-decision curve (`make model-records`), the model bench's mismatch draws
beside the trip bench's (`make model-draws`), the untrimmed trip over 30 seeds (`make
trip-seeds`) and the trimmed one (`make trim-check`, `make trim-seeds`). `make crossings` also
runs the trip, decide, model and trim benches at twelve crossings of skewed MOS, passives and
supplies. With the comparator and ibias drawn, at fbc9006, every crossing gave its figures, each
within its row's limit (one model run recovered from the npn stop), and the 30 trip seeds gave 1.5548 to
1.6354 V, sigma 22.0 mV, on new draws (doc/notes/crossings.md, doc/notes/trip-seeds.md).

## Use

Tools this project needs, as installed on the machine: ngspice 45 with d_cosim, Verilator,
Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts in `FLOW_HOME`, the kit IHP
SG13G2 under `PDK_ROOT`, a Python with the klayout module in `PYTHON_EXE`, Python 3 with numpy
and pytest, and `signoff`, the project's sign-off command (`signoff help`). Only a run whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending
list.

One sample at the typical corner (the six-strobe ramp, the whole circuit on transistors, the
core extracted):

    make sample

The tests: the project's own tests, then `signoff run` on each configuration in `signoff/`,
then the pending list. This is what CI runs through `.ci/run`.

    make test

While designing, one bench at one corner:
`signoff sim signoff/kosdip.toml BENCH --corner tt --samples 0`.

## Layout of the repository

- `circuits/`: the leaf blocks and `kosdip_afe.spice`.
- `rtl/`: the sequencer and its d_cosim wrapper; `rtl/tb/` holds its self-checking testbench,
  the behavioural front end it runs against, and the reset test.
- `benches/`: one ngspice deck a bench, with `benches/include/` for the pieces the decks share;
  `benches/measure.py` and `benches/post.py` turn each run's table into figures. The hold-mode
  benches are commands (`hold.py` for trip and decide, `trim.py`, and the model's `bench.py`),
  which run their deck again from t = 0 at reltol 5e-5 if ngspice stops it with "timestep too
  small" (doc/notes/sim-npn-rerun.md).
- `model/`: the error model (`errors.py`), its command bench (`bench.py`, with the deck
  templates `benches/model.sp` and `benches/model_noise.sp`) and its records (`records.py`).
- `flow/`: the sequencer through the kit's stock OpenROAD flow, the kit's fill and DRC deck, and
  the slack at each corner (`flow.py`, run by `make flow`).
- `layout/`: the drawn blocks (`core.py` for the bandgap and the divider, `comparator.py`,
  `ibias.py`), their reduction for simulation (`reduce.py`) and the layout plots (`plot.py`,
  which generates `doc/layout_*.png`).
- `signoff/`: the locked limits (a copy, never edited), the whole circuit's configuration
  (`kosdip.toml`), one configuration a drawn block or pair of blocks (`kosdip_core.toml`,
  `kosdip_comparator.toml`, `kosdip_ibias.toml`) and `pending`.
- `sweeps/`: configurations that CI does not run (crossings, vref seeds, the model's draws, the
  trim bench with its rows in `trim_bench.toml`).
- `tests/`: tests of the measurements, the model, the flow's readers and the reduction, and the
  planted faults in `tests/faults/`.
- `doc/`: the datasheet (`datasheet.rst`, with `plots.py`, which generates its plots by `make
  plots`), the design review table (`design_review.rst`) and `doc/notes/`, one note a design
  failure or record.
