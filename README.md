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

Every figure below is from the schematic (nothing is drawn yet). The table is CI's `signoff run`
of `signoff/kosdip.toml` on a clean clone (ngspice as CI runs it), at the corners tt (27 C,
vdd 1.2 V, cell 2.2 V), slow_cold (ss, 0 C, vdd 1.08 V, cell 1.45 V) and fast_hot (ff, 70 C,
vdd 1.32 V, cell 2.8 V), with fixed-seed mismatch where the row asks for samples; the worst
value and where it fell. A bench that sets the cell itself (ramp) says so.

| row | limit | worst | where | bench |
|---|---|---|---|---|
| function_tt, function: toggle errors, six strobes on a ramp 1.45 -> 2.80 -> 1.45 V | 0 | 0 | every corner | ramp |
| dr1_cap_inside_latch: cap's fall before latch_h's fall (design review DR-1) | > 0 ns | 513.9 ns | tt | ramp |
| charge per sample, 3 seeds | 0.5 nC | 0.239 nC | tt | charge |
| sleep: cell current between samples, 3 seeds | 1 nA (stretch 0.1 nA) | 0.0863 nA | fast_hot | sleep |
| startup_iref: current reference within 2% of final, from the strobe | 60 us | 14.0 us | slow_cold, seed 2 | startup |
| startup_vref: bandgap within 1 mV of final, from the strobe | 60 us | 41.2 us | fast_hot, seed 2 | startup |
| npn_vce: largest npn13G2 collector-emitter voltage over a sample | 1.5 V | 0.666 V | slow_cold | startup |
| stability: bandgap loop phase margin | 45 deg | 59.7 deg | slow_cold (tt 63.5, fast_hot 69.5) | stab |
| startup_vref_still, startup_iref_still: drift over the last 50 us of a 256-cycle sample (second plan review, case 1) | 0.1 mV, 0.2% | 0 (below the table's 0.1 uV step) | every corner and seed | startup |

The hold-mode benches, trip (falling and rising trips, hysteresis, DR-2's first decision) and
decide (cold samples 10 mV beyond each threshold, strobe to flag), are too long for CI for now
(by estimate 35 to 50 minutes a run on CI's ngspice, from a measured 13-minute coarse
pass, and 30 runs): they are in `sweeps/kosdip-hold.toml`, run by
`make hold`, and their rows stand in `signoff/pending`.
At tt, nominal (`make hold`, the session's ngspice, schematic): falling trip 1.5993 V, rising
trip 1.6812 V, hysteresis 81.8 mV, first hold decision 67.5 us after hold rises (DR-2); decide:
0 wrong flags in the four cold samples 10 mV beyond each threshold, strobe to flag 67.98 us at
the worst strobe phase (limit 70 us).

The error model, the sequencer's own bench, reset test and flow, the drawn core and the planted
faults are not built yet; `signoff/pending` lists them.

## Use

Tools this project needs, as installed on the machine: ngspice 45 with d_cosim, Verilator, the
kit IHP SG13G2 under `PDK_ROOT`, Python 3 with pytest, and **`signoff`**, the project's
sign-off command (`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means every failure is on the pending list.

One sample at the typical corner (the six-strobe ramp, whole circuit on transistors):

    make sample

The tests (the project's own tests, then `signoff run` on each configuration in `signoff/`,
then the pending list); this is what CI runs, through `.ci/run` (about 13 minutes on 8 cores):

    make test

The hold-mode trip and decide benches at tt, outside CI: `make hold`.

While designing, one bench at one corner: `signoff sim signoff/kosdip.toml BENCH --corner tt`.

## Layout of the repository

- `circuits/`: the leaf blocks and `kosdip_afe.spice`.
- `rtl/`: the sequencer and its d_cosim wrapper.
- `benches/`: one ngspice deck a bench; `benches/include/` holds the pieces the decks share (the
  sequencer instance, the hold-mode trip search, the one-sample set-up); `benches/measure.py`
  and `benches/post.py` turn each run's table into figures.
- `signoff/`: the locked limits (a copy, never edited), the configuration and `pending`.
- `sweeps/`: configurations that CI does not run (the hold-mode benches, for now).
- `tests/`: tests of the benches' own measurements.
- `docs/`: the design-review table and `docs/notes/`, one note a design failure.
