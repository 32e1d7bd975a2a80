# ibias layout: mirror units of 2 um gave 6% less current than the schematic

2026-12-23, drawn ibias, extracted.

- Seen: the first ibias layout drew the full-unit mirror devices XP0 and XPG (4u/8u in the
  schematic) as two 2u/8u units each, interleaved with the half units XPH and XPS. LVS merged
  them and passed, but the ibias bench on signoff's extraction gave 184.6 nA a unit at tt
  against 196.2 nA on the schematic (151.8 against 163.2 at slow_cold, 228.0 against 238.1 at
  fast_hot). The same layout reduced by layout/reduce.py, with the units joined back into 4u
  devices, gave the schematic's figures to the digit.
- Cause: the kit's HV PMOS carries a narrow-width effect, so two 2u devices do not conduct as
  one 4u device. The reference's current is set by its own mirror ratios, and every pbias
  consumer (the bandgap's XPT, the comparator's XT1 and XT2) is a single 4u/8u device that copies
  XP0 one for one; a unit drawn at another width moves both.
- Change: XP0 and XPG are drawn as one 4u/8u device each, the consumers' geometry; the row is
  dummy, PH, P0, PG, PS, dummy on one pitch, full and half units about one centre, with 4u
  dummies. reduce.py joins fingers only where the schematic has fewer devices on those nets,
  and keeps the schematic's own units (M4's sixteen, M1's three) as units, so that the benches
  simulate what is drawn.
- Result: 196.15, 163.19 and 238.08 nA at tt, slow_cold and fast_hot on signoff's extraction,
  the schematic's figures (`signoff run signoff/kosdip_ibias.toml` at 781bf80, SIGNOFF PASS).
