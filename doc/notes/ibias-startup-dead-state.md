# ibias: start-up injecting into one diode node left a second stable state

2026-12-21, schematic, tt.

- Seen: the first start-up (a PMOS from vbat_sw into the weak-inversion diode node h, switched
  off by a sensor on pbias) left the reference dead at tt: unit current 12 pA, x at 0.72 V,
  g at 0.03 V, h at 1.09 V, the injector still on (a block deck of the first cut, not kept).
- Cause: raising h turns M4 on, but M4's current lands on x, and the only path from x to vss is
  the self-cascode bottom M1, whose gate g gets current only from the mirror. With pbias still
  high the mirror is off, so x charges up until M4 turns itself off: a third stable state
  (neither zero nor the operating point) that the injector holds.
- Change: the injector now pulls pbias to vss (NMOS XNI, gate kb), so every mirror branch,
  g included, starts together; the sensor XPS (a half-unit copy on pbias) sets k, and the
  inverter XPK/XNK releases the injector; no static current once k is at vbat_sw.
- Run: ibias alone at tt, slow_cold and fast_hot (cold start through vswitch, every node at 0,
  pbias loaded by 8 units + 20 fF), restarts 29 us and 2 us after power-down, and 5 mismatch
  seeds. The decks were not kept.
- Result: starts at every corner and seed; within 2% of final by 7.9 us at worst (limit 15 us).
