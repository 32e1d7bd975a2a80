# bandgap: five-transistor amplifier could not drive the mirror gates at 2.2 V

2026-12-21, schematic, tt.

- Seen: first cut with a five-transistor PMOS-input amplifier (output on the NMOS-mirror side)
  settled with vref at 1.19 V, the diode nodes 0.61 V and 0.80 V apart by 0.19 V, and the
  mirror gate ng stuck at 1.11 V (a block deck of that first cut, not kept).
- Cause: the output of that amplifier can rise only to its tail node, about tap + |Vgs| = 1.0 V,
  while the core mirror needs ng = vbat_sw - 0.95 V: 1.25 V at 2.2 V and 1.85 V at 2.8 V. The
  loop saturated with the core current too high.
- Change: symmetrical amplifier (both input currents mirrored; a PMOS mirror XPP/XPO sources
  into ng against the NMOS sink XNB), so ng swings from about 0.3 V to vbat_sw - 0.3 V. It costs
  two 100 nA branches; the core branch current was lowered to about 240 nA to stay within 1.2 uA.
- Run: a block deck of the changed bandgap (not kept), then every later run.
- Result: vref 0.51 V and the diode nodes equal within 20 uV at tt; 1.22 uA, brought to 1.12 uA
  later by longer resistor units.
