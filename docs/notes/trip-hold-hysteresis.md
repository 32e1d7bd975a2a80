# Hold-mode hysteresis 94 mV against 80 mV from the divider's taps

2026-12-21, schematic, tt.

- Seen: the trip bench reads a falling trip of 1.593 V and a rising one of 1.687 V, 94 mV apart,
  where the taps (105 and 100 units of 336) give 80 mV; seeds 1 to 3 read 93 to 104 mV.
- Cause (analysis, not yet shown by a run): in hold mode the comparator decides every 2 us. Its
  kickback (about 1 mV common mode) recovers on vref through the bandgap's 2 Mohm output (tau
  about 0.8 us) and on vtap through about 0.5 Mohm; a remainder that depends on the last decision
  acts as extra hysteresis. The preamplifier's differential time constant (about 2 us) lags a
  ramp by about 0.3 mV at the tap each way, about 1 mV at the cell.
- Change: none yet; the hysteresis row (40 to 120 mV) is met. The decide bench compares cold
  samples 10 mV beyond the hold-mode trips, which is where this offset would show.
- Run: trip bench, tt (`signoff sim`); seeds from the first trip runs.
- Result: open; the cold-sample trips against the hold trips belong to the decide bench.
