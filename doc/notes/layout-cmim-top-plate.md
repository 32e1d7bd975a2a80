# bandgap layout: two MIM top plates left open

2026-12-22, drawn bandgap, DRC and LVS.

- Seen: LVS found the top plates of XCC (40 x 40 um) and XCSX (7 x 7 um) on nets of their own,
  while XCSY (10 x 10 um) matched. DRC gave MIM.e (TopMetal1 space to MIM under 0.6 um) and
  TM1.b (TopMetal1 space under 1.64 um) beside the same two capacitors.
- Cause: the cmim PCell's TopMetal1 plate overlaps the MIM by 0.04 um at 10 x 10 um but is inset
  by 0.47 um at 7 x 7 um and 40 x 40 um. The layout script brought the top plate out with a
  TopMetal1 strip that started at the MIM's edge, so on the inset sizes the strip stopped
  0.47 um short of the plate.
- Change: the script reads the plate's extent from the PCell and runs the strip 0.5 um into
  it, then down past the bottom plate to a Metal5 island with a TopVia1.
- Result: DRC clean and LVS match on the bandgap (`signoff run signoff/kosdip_core.toml` at
  commit 72c66bb).
