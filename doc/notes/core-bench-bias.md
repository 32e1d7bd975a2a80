# core bench: pbias from a bench current, not from the ibias schematic

2026-12-22, drawn core, signoff/kosdip_core.toml.

- Seen: with ibias listed in the core's configuration as a cell without a layout, signoff ran
  the core bench only as "not a sign-off" and failed the core_trip row with "ibias has no layout
  yet; not measured". It also refused the row because the deck never uses {vdd}.
- Cause: a configuration of kind analog judges its rows on extracted netlists only, so every
  cell that a bench instantiates must be drawn. The core runs from the cell alone and has no
  1.2 V supply.
- Change: the core bench takes pbias from 200 nA into a unit PMOS diode (sg13_hv_pmos w=4u
  l=8u) in the deck, as its title line says, and the row gives the reason why {vdd} is unused.
- Result: the row passes at tt, slow_cold and fast_hot with 5 seeds each, trip_v from 1.570 to
  1.624 V on the extracted core (`signoff run signoff/kosdip_core.toml` at commit 72c66bb, SIGNOFF
  PASS).
