# ibias: slow settling tail with the self-cascode near weak inversion

2026-12-21, schematic, tt.

- Seen: with M1 = M2 (W/L 6/7 each) and half-unit mirror branches the unit current took 14.7 us
  after on to stay within 2% at tt (limit 15 us, design review DR-4), with a tail of time
  constant about 2.5 us from the start-up overshoot (a block deck of the early cut, not kept).
- Cause: with S1/S2 = 1 the self-cascode sits near weak inversion, where vx hardly depends on
  the current; the loop's restoring gain (1 minus the loop gain at the operating point) is
  small, so the loop relaxes slowly. The 16 x 32 um^2 of M4 on node h added to it.
- Change: bottom device M1 made of three units of M2 (S1/S2 = 3, moderate to strong inversion,
  vx grows with the current); g's branch raised from a half to a full unit (twice the gm on
  the slowest node); M3/M4 units cut from 8u/4u to 6u/3u (h's capacitance down); M1/M2
  length set to 14u for I0 about 200 nA at tt.
- Run: ibias alone at tt, slow_cold and fast_hot, and with 5 mismatch seeds (decks not kept).
- Result: within 2% by 7.3 us (tt), 1.3 us (slow_cold), 6.9 us (fast_hot); 7.8 us at worst over
  15 mismatch samples; the block draws 493 nA at tt (budget 0.6 uA).
