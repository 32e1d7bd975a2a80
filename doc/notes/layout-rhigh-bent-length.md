# bandgap layout: bent rhigh drawn 20 times too long

2026-12-22, drawn bandgap, LVS.

- Seen: LVS reported XRL and XRPD (rhigh w=0.5u l=700u, the start-up's 2 Mohm resistors) as
  14020 um long in the layout against 700 um in the schematic.
- Cause: the rhigh PCell's l is the length of one stripe, not of the whole resistor. With
  b = 19 bends it drew 20 stripes of 700 um.
- Change: the script sets the stripe to (700 - 19 x (2 w + 0.18)) / 20 = 33.88 um, so that the
  centre line, which LVS compares, is 700 um. The kit's model counts a bend as shorter than its
  centre line (its leff adds 2 weff / 1.85 + ps a bend), so the extracted resistors have an
  effective length of 690.5 um, 1.4% under the schematic's. They set the start-up's release
  current and the preset pull-down, where that does not matter.
- Result: LVS match on the bandgap (`signoff run signoff/kosdip_core.toml` at commit 72c66bb).
