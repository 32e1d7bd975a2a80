# Simulation: 546 rhigh units made the whole-circuit benches too slow for CI

2026-12-21, schematic, tt.

- Seen: the whole circuit (ramp bench, first 90 us) took 83 to 130 s in ngspice, about 20 ms a
  time step; a 600 us ramp took 2.5 minutes and the trip bench over 20 minutes, so CI's benches
  at three corners with seeds would have run for hours.
- Cause: the divider's 336 and the bandgap's 210 rhigh units were each a separate instance of the
  kit's r3_cmc model, each with internal nodes of its own: most of the matrix was resistor
  internals.
- Change: each series run of equal units between nodes that anything else uses (taps, amplifier
  inputs) became one rhigh element of 7 to 13 units, as long as its units plus 0.118 um for each
  swallowed joint. A joint between drawn units is two contact ends of 80e-6/w ohm each in the
  kit's model, the resistance of 0.059 um of body, so each element keeps its units' resistance
  and temperature coefficient; mismatch is drawn on the element's whole area. The drawn layout
  keeps the units. Divider: 336 instances to 36; bandgap: 211 to 22.
- Run: the first 90 us of the ramp bench at tt before and after, in copies of its deck that
  were not kept.
- Result: 83 s to 21 s and 130 s to 24 s. The bandgap's phase margin moved from 63.6 to 69.2 deg at
  tt (stab bench): the elements lump the resistors' distributed capacitance at their ends.
