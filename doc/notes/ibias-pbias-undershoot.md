# ibias: pbias kicked below vss at power-down

2026-12-21, schematic, tt and slow_cold.

- Seen: after on falls, pbias, x and c sat at -0.21 V (tt) and -0.27 V (slow_cold) 0.93 ms
  later, recovering only through junction leakage (a block deck of ibias alone, not kept).
- Cause: the nine unit gates on pbias (about 1 pF to channel and n-well) follow vbat_sw down
  when vswitch's pull-down empties the rail; below about 0.8 V the PMOS are off and the
  gate-to-well capacitance drags pbias under vss until the NMOS drain junctions clamp it.
- Change: clamp XPC (PMOS, pbias to vbat_sw, gate on_h) that is on while on_h = 0 and the rail
  falls, so pbias follows the rail to 0. A first size, w=1u l=2u, lost against M4 at
  slow_cold (-0.24 V left); w=4u l=1u holds. vswitch's pull-down was lengthened to l=10u so
  the rail falls over 0.4 to 0.8 us rather than 30 ns.
- Run: ibias alone for 1 ms, and a restart 29 us after power-down, at each corner (decks not kept).
- Result: pbias, x, c within 45 mV of vss at every corner; start-up and settling unchanged.
  The NMOS diode gates g, h and the start-up node k still fell only in subthreshold (0.05 to
  0.27 V 0.93 ms after on fell). ibias now has an on_hb port and three off clamps (NMOS w 1u l 2u,
  gate on_hb) on g, h and k, which tie them to vss while off (by construction; their decay was not
  measured again). The ramp bench at tt
  (six samples 100 us apart, `signoff sim signoff/kosdip.toml ramp --corner tt`, schematic) still
  gives 0 toggle errors.
