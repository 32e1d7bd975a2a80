# comparator layout: unbalanced wiring on ap and an gave a clocked offset

2026-12-23, drawn comparator, extracted.

- Seen: the first comparator layout passed DRC and LVS, but the comparator bench on signoff's
  extraction read a clocked offset of -0.3 mV (tt), -0.5 mV (slow_cold) and -0.2 mV (fast_hot)
  without mismatch, against 0.00 mV on the schematic, and the preamplifier's lag on the ramp
  grew from 0.05 to 0.15 mV to 0.25 to 0.45 mV. In the whole circuit at tt the model bench's
  offset search converged near -0.5 mV, vref wandered by 1 mV between decisions (0.3 mV on the
  schematic), and the bench stopped because its window's centre and its own figure for the
  model's trip lay 1.4 mV apart (limit 1 mV).
- Cause: the routing, not the pair. The extraction gave ap 8.9 fF to tail against 4.0 fF on
  an, 3.3 against 1.1 fF to vbat_sw, 2.9 fF to x against 1.2 fF from an to y, and 55 against
  49 fF in total. tail and vbat_sw kick by tens of millivolts at every latch edge, so unequal
  coupling to them is an offset. The bus tracks of tail, vbat_sw and pbias ran over one half of
  the cell only, ap and an reached their loads by long side runs of unequal length, and x ran
  next to tail.
- Change: the pair's upper row takes its tracks in reverse order, so the pair maps onto itself
  under a half turn with ap for an; ap and an share one bus track as mirror images, and so do
  inp/inn, p/q and outp/outn; every net without a twin spans the same distance either side of
  the axis; ap and an drop straight on Metal3 to the loads' bus, shielded by vss above and
  below; x and y run between two vss tracks; a second latch_h riser at XLT balances p and q.
- Result: ap and an within 0.4% on every capacitor (43.8 and 43.9 fF in total, 9.59 and 9.55 fF
  to tail), offset 0.00 mV and lag 0.15 mV at the three corners, DRC and LVS clean, 73.6 x
  57.3 um (`signoff run signoff/kosdip_comparator.toml`, SIGNOFF PASS, at the commit that
  brings this note).
- Open: inp and inn differ a little towards vbat_sw (0.79 against 0.66 fF), since the pair's
  lower edge faces the PMOS row and its upper edge nothing; with the divider's tap as a source
  of some hundreds of kilohms this could add offset through vbat_sw's kicks. The whole-circuit
  benches include it.
