# ls_up: the cell drew current while vdd was absent

2026-12-22, schematic (vbat_first at tt, slow_cold, fast_hot) and extracted core (the crossings,
and the runs after the change).

- Seen: with the cell up 40 us before vdd and no strobe (vbat_first bench), nothing started and
  the flag read 0, and once vdd was up the cell drew 0.0009, 0.0001 and 0.086 nA at tt,
  slow_cold and fast_hot. Before vdd came, however, it drew 901 nA at tt, 0.025 nA at slow_cold
  and 9.76 uA at fast_hot (`signoff sim signoff/kosdip.toml vbat_first --corner
  tt,slow_cold,fast_hot --samples 0`, schematic). The crossings gave 5.9 uA at vbat 2.8 V with
  vdd 1.08 V (tt) and 42 nA at ff, 70 C, 1.45 V.
- Cause: in the on shifter, y had no driver while vdd was at 0 (its pull-down stack is gated
  from the 1.2 V inverters, and its PMOS is off because x follows the cell). The cell's edge
  coupled y up through the PMOS drain junction to 0.72 V at tt and 0.97 V at fast_hot, where it
  stayed. The out_hb buffer's NMOS stack (gate y) then conducted against its PMOS, which is fully
  on. on_h stayed at 0, so the monitor did not start.
- Change: weak cross-coupled keepers, two stacked sg13_hv NMOS w=0.3u l=2u from y to vss gated
  by x, and the same from x gated by y, so that x high holds y at 0 with or without vdd. They
  are in circuits/ls_up.spice.
- Run: the vbat_first bench through `signoff sim sweeps/crossings.toml vbat_first --corner
  tt,slow_cold,fast_hot,tt_high_lowvdd,ff_hot_low --samples 0`, with the keepers in the block and
  the extracted core, and the ramp at tt with vbat 2.8 V and vdd 1.08 V (`signoff sim
  sweeps/crossings.toml ramp --corner tt_high_lowvdd --samples 0`).
- Result: before vdd the cell draws 0.0016, 0.0012 and 0.070 nA at tt, slow_cold and fast_hot,
  0.0021 nA at 2.8 V with vdd 1.08 V and 0.040 nA at ff, 70 C, 1.45 V. Once vdd is up it draws
  at most 0.070 nA, with no on_h pulse and the flag at most 84 uV. The ramp gave 0 toggle errors
  and 515.9 ns from cap's fall to latch_h's fall. The row dr10_novdd_current (1 nA) keeps the
  case at tt, slow_cold and fast_hot.
