# kosdip

kosdip is a battery discharge monitor hard macro for an IHP SG13G2 medical patch chip. It runs
from a thin-film lithium cell (1.45 to 2.8 V) and is a sampled, power-gated monitor: every analog
block is off between strobes. A strobe wakes it; the front end settles from cold for a pin-set
count of 1 MHz cycles; a clocked comparator decides the cell against a falling trip of 1.60 V
with hysteresis; the flag is stored in a 1.2 V latch that holds it through sleep, and everything
powers down. Between samples it should draw under 1 nA from the cell.

This is the first cut (stage 1 of the architecture): every block as transistors, the sequencer
running inside ngspice, a bench for every row. Corners, mismatch, the drawn core and the error
model are later stages; what is not met or not built is listed in `signoff/pending`.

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

One block a file in `circuits/`, a hand-written SPICE subcircuit with the reason for each size
beside the device. `circuits/kosdip_afe.spice` wires them (instances and estimated wire loads
only). All battery-domain devices are sg13_hv MOS, npn13G2 and rhigh; lv MOS only on vdd.

| cell | ports | job |
|---|---|---|
| vswitch | vbat vss on_h on_hb vbat_sw | master header: two stacked sg13_hv PMOS make the switched rail; an NMOS holds it at 0 when off |
| ibias | vbat_sw vss on_h pbias | Oguey-style resistorless current reference with start-up; pbias sets 200 nA in a unit PMOS (w=4u l=8u) |
| bandgap | vbat_sw vss on_h on_hb pbias vref ng_amp ng | sub-1 V Banba reference with resistive subdivision, 4 : 96 unit npn13G2, own start-up; vref about 0.50 V. The loop closes in kosdip_afe (ng_amp joined to ng), so the stab bench can break it |
| divider | vbat vss on_hb sel_h sel_hb vtap | 2.3 Mohm rhigh string behind its own PMOS header; tap A (vref/1.60) or, with the stored flag, tap B (vref/1.68) |
| comparator | vbat_sw vss on_h pbias inp inn latch_h outp outn | PMOS-input preamplifier with positive-feedback loads (gain about 27) into a StrongARM latch; outp high means the cell is low; both outputs 0 in reset |
| ls_up | vdd vsup vss in out_h out_hb | cross-coupled level shifter, 1.2 V to vsup, buffered outputs, wakes with out_h = 0 when vsup comes before vdd; three copies (on on vbat, sel and latch on vbat_sw) |
| ls_down | vdd vss rst_n cap inp_h inn_h flag flag_b | 1.2 V flag latch written only while cap = 1 and only on the side whose comparator output is high; rst_n clears it |

The sequencer `rtl/kosdip_seq.sv` (inputs clk, rst_n, strobe, hold, settle[7:0], flag; outputs
on, sel, latch, cap, busy) runs in the benches through ngspice's d_cosim, compiled by Verilator
(`make cosim`, through the wrapper `rtl/kosdip_seq_cosim.v` with one input and one output vector).

## Results (first cut)

Every figure below is from the schematic (no layout is drawn yet), from `signoff sim` runs of the
benches named, at the typical corner (tt, 27 C, vdd 1.2 V, cell 2.2 V unless the bench sets it),
nominal devices unless "seeds" is said. The rows at the slow and fast corners and with mismatch
are judged by `signoff run` in CI; its table is in `build/signoff/kosdip/spec/table.md` after a
run, and what is not met is in `signoff/pending`.

| figure | value | limit | bench |
|---|---|---|---|
| function: toggle errors on the six-strobe ramp | 0 | 0 | ramp |
| cap's fall before latch_h's fall (design review DR-1) | 513 ns | > 0 | ramp |
| falling trip at the cell, hold mode | 1.593 V | 1.5 to 1.7 V | trip |
| rising trip at the cell | 1.687 V | | trip |
| hysteresis | 94 mV | 40 to 120 mV | trip |
| first hold decision after hold rises (DR-2) | 67.5 us | >= 64 us | trip |
| current reference within 2% of final, from the strobe | 7.0 us | 60 us | startup |
| bandgap within 1 mV of final, from the strobe | 19.5 us | 60 us | startup |
| reference current (one unit) | 196 nA | | startup |
| vref | 0.4997 V | | startup |
| largest npn13G2 collector-emitter voltage | 0.66 V | 1.5 V | startup |
| bandgap loop phase margin | 69 deg | 45 deg | stab |
| charge from the cell per sample, 3 seeds | 0.223 to 0.231 nC | 0.5 nC | charge |

Sleep current is a row at the fast corner (2.8 V, 70 C) only; at tt the sleep bench reads
1.6 to 1.7 pA (3 seeds).

## Use

Tools this project needs, as installed on the machine: ngspice 45 with d_cosim, Verilator, the
kit IHP SG13G2 under `PDK_ROOT`, Python 3 with pytest, and **`signoff`**, the project's
sign-off command (`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means every failure is on the pending list.

One sample at the typical corner (the six-strobe ramp, whole circuit on transistors):

    make sample

The tests (the project's own tests, then `signoff run` on each configuration in `signoff/`,
then the pending list); this is what CI runs, through `.ci/run`:

    make test

While designing, one bench at one corner: `signoff sim signoff/kosdip.toml BENCH --corner tt`.

## Layout of the repository

- `circuits/`: the leaf blocks and `kosdip_afe.spice`.
- `rtl/`: the sequencer and its d_cosim wrapper.
- `benches/`: one ngspice deck a bench; `benches/include/` holds the pieces the decks share (the
  sequencer instance, the hold-mode trip search, the one-sample set-up); `benches/measure.py`
  and `benches/post.py` turn each run's table into figures.
- `signoff/`: the locked limits (a copy, never edited), the configuration and `pending`.
- `tests/`: tests of the benches' own measurements.
- `docs/`: the design-review table and `docs/notes/`, one note a design failure.
