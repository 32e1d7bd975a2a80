# ibias layout: n-well ties within 20 um of every PMOS

2026-12-23, drawn ibias, DRC only.

- Seen: the first ibias layout failed LU.a (P+ active in an n-well more than 20 um from an
  n-well tie) on four mirror units in the middle of the PMOS row. `signoff help drawn` does not
  list this rule.
- Cause: the row of interleaved mirror units (P0 PG PH PS PG P0 between two dummies) had ntap1
  ties only at the ends of its well.
- Change: one ntap1 strip, 1 um tall (NBL.a), along the top of the well, joined on Metal1 to
  the end ties. The units keep their even pitch, where a tie inside the row would have broken
  it.
- Result: DRC clean (`signoff run signoff/kosdip_ibias.toml --only drc,lvs`).
