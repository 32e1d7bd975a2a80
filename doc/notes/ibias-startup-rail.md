# ibias bench: the start-up depends on how fast the switched rail rises

2026-12-23, ibias alone (benches/ibias.sp), schematic and extracted layout.

- Seen: the first cut of the ibias bench raised vbat_sw in 1 us. At slow_cold the unit current
  took 33.3 us to stay within 2% (tt 8.6, fast_hot 1.7 us; limit 15 us, the block's budget in
  the architecture). The start-up pulled it to 475 nA at 2 us, then let go; the current fell
  to 2.7 nA by 10 us and grew back only from 25 us on.
- Cause: the sensor XPS sees the injector's own kick on pbias, so k rises and the injector
  stops about 1 us after on, whatever state the loop is in. With the rail still rising, g and
  h have not reached the operating point when it lets go, and the loop relaxes towards the
  zero-current state before it regrows from leakage. In the whole circuit the rail comes from
  vswitch, 10 to 90% in 0.21 us at slow_cold (the startup bench's deck with vbat_sw saved), and
  the same dip stops at 31 nA (startup_iref_slow 13.1 us on the schematic).
- Change: the bench raises vbat_sw in 0.2 us, as vswitch does, and says so in its title lines.
- Result: on the schematic 4.6 us (tt), 6.6 us (slow_cold) and 4.3 us (fast_hot); on the
  extracted layout 5.0, 9.4 and 4.7 us (`signoff sim signoff/kosdip_ibias.toml ibias --corner
  tt,slow_cold,fast_hot`).
- Open: a start-up that lets go on its own kick, and leans on the rail's edge, is a weak
  point for a patch whose reference must never stay dead. It belongs to the fail-safe flag
  and the start-up rework of the next stage (design review DR-19), where a start-up removed
  must show as flag = 1.
