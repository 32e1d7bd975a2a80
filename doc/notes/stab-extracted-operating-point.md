# stab bench: no settled operating point on the extracted core

2026-12-22, extracted bandgap, stab bench.

- Seen: on signoff's own extraction of the first bandgap layout, the stab bench ran at tt
  (phase margin 56.7 deg) but stopped at slow_cold with "the operating point is not the settled
  one (transient vref 0.500746 V)" (`signoff sim signoff/kosdip.toml stab --corner
  tt,slow_cold` on the first layout, which was not committed). Dynamic gmin stepping, true gmin stepping and source stepping
  failed, and ngspice's transient operating point fell to the state with every node near 0 V
  (vref -2 uV, pbias 3 mV, from a copy of that deck that prints them). More gmin and source
  steps (gminsteps and srcsteps 200, itl6 500) failed as well.
- On the reduced netlist that layout/reduce.py writes for the whole-circuit benches, the same
  bench stopped at tt with "singular matrix: check node xbg.net_433_3_n51" (the same command). Magic gives the body of every rhigh unit a node that only
  capacitors touch (217 in the bandgap, 350 in the divider); signoff's extraction ties each to
  ground through 1e15 ohm (its Rfloat lines), and the reduced netlist leaves them out.
- Cause of the slow_cold failure (suspected, not shown): the bench sets nodesets only on the
  named nets, and the full extraction adds 561 rhigh units with internal nodes of their own.
- With the floating nodes of the reduced netlist tied to ground by 1e15 ohm (a copy of its
  decks), the operating point was found at tt and slow_cold alike: see
  layout-amplifier-input-capacitance.md for the figures.
- On the final layout (layout-amplifier-input-capacitance.md) the full extraction found the
  settled point at slow_cold too: 53.4 deg (the stab bench on signoff's own extraction at commit
  72c66bb, from a copy of the configuration without the `extracted` key). Whether it
  does is a matter of luck while the bench relies on nodesets on a few nets.
- Change: the whole-circuit benches now simulate the reduced extraction (layout/reduce.py, see
  sim-extracted-units.md), in which every net of the bandgap is named and gets its nodeset. A
  first version of the reduction dropped the extraction's 1e15 ohm ties on floating metal, and
  the operating point then failed at tt as well; the ties are kept now.
- Result: `signoff sim signoff/kosdip.toml stab --corner tt,slow_cold,fast_hot` on the reduced
  extracted core: phase margin 57.5 deg (tt), 52.3 deg (slow_cold), 65.7 deg (fast_hot), against
  63.5, 59.7 and 69.5 deg on the schematic. The extracted capacitance on the amplifier's nodes
  costs 4 to 7 deg.
- At the crossing ss_bcs (ss MOS, passives bcs) the operating point still failed on the reduced
  core while the six other crossings ran (57.0 to 65.9 deg, `signoff sim sweeps/crossings.toml
  stab`). The start-up's inner nets ncz, nsu, sxl and sxe had no nodeset. With them the bench
  gives 62.1 deg at ss_bcs and 57.5 deg at tt, unchanged there.
- With the hold-down on ls_up's out_h (ls-up-latch-wake.md) the operating point failed again at
  ss_bcs alone, in `make crossings` at e886dad ("the operating point is not the settled one
  (transient vref 0.500247 V)"). The shifters' cross-coupled pairs had no nodeset, and the search
  found the state with the bandgap off. benches/stab.sp now also takes latch_h, latch_hb, on_h,
  on_hb and the x and y nodes of both shifters from the transient. `signoff sim
  sweeps/crossings.toml stab --corner
  tt,slow_cold,fast_hot,ss_bcs,ff_hot_low,tt_low_highvdd,sf,fs,ff_wcs,ss_cold_low --samples 0`
  then gives 62.057 deg at ss_bcs and at every other corner the same figures as before to the
  printed digit (57.498, 52.346 and 65.656 deg at tt, slow_cold and fast_hot).
