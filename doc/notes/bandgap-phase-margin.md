# bandgap: phase margin too low with a plain capacitor on the amplifier output

2026-12-21, schematic, tt and slow_cold.

- Seen: loop broken at the amplifier output (Tian double injection). With 1.35 pF from ng to
  vbat_sw the phase margin was 31 deg at 88 kHz at tt. With 3 pF it was 50 deg at tt but
  39 deg at slow_cold (block decks of the bandgap, not kept).
- Cause: the non-dominant poles are low, 100 to 300 kHz. The 320 um^2 input gates sit on
  0.8 Mohm tap nodes, and the 60 to 90 um^2 long-L mirror devices carry 100 nA. Design review
  DR-3 fixes those areas. Every mirror of the symmetrical amplifier adds its own pole.
- Change: a series zero. Cc = 2.4 pF (cap_cmim 40 x 40 um) to vbat_sw through Rz = 0.43 Mohm
  (8 rhigh units). The core mirror went to 144 um^2 a device for matching, and its gate
  capacitance now sits directly on ng.
- Run: block decks of the final netlist at tt, slow_cold and fast_hot (not kept); the stab bench
  now repeats the measurement in place.
- Result: phase margin 63 deg (tt, 51 kHz), 55 deg (slow_cold, 64 kHz), 71 deg (fast_hot,
  36 kHz); gain margin 13, 10 and 18 dB.
