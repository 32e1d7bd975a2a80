# bandgap layout: thick-oxide gaps and latch-up distances

2026-12-22, drawn bandgap, DRC only.

- Seen: the first bandgap layout gave 26 TGO.e errors (ThickGateOx space under 0.86 um) in the
  NMOS row, 12 LU.a errors (P+ active in an n-well more than 20 um from an n-well tie) in the
  PMOS row and 11 LU.b errors (N+ active more than 20 um from a substrate tie) in the NMOS row.
- Cause: each HV transistor PCell draws its own ThickGateOx, and neighbours 1.2 um apart left
  gaps under 0.86 um between them. The rows had ties only at their ends, while the long-L
  devices (l up to 30 um) and the amplifier pair (80 um in 8 fingers) made the rows 150 to
  300 um long.
- Change: one ThickGateOx rectangle over each row, an ntap1 beside every PMOS (on its own
  bulk net) and a ptap1 beside every long NMOS and after every fourth short one.
- Result: DRC clean on the bandgap (`signoff run signoff/kosdip_core.toml` at commit 72c66bb).
