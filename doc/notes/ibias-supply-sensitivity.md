# ibias: I0 moved 10%/V with the cell

2026-12-21, schematic, tt, slow_cold, fast_hot.

- Seen: the unit current rose from 181 to 205 nA over vbat 1.45 to 2.8 V at tt (about 10%/V),
  15% over the range at slow_cold (a block deck of ibias alone before the change, not kept).
- Cause: M4 (L 2u, weak inversion) had its drain on pbias, which follows vbat one for one; its
  DIBL changes its current exponentially, and the loop passes an M4 current error to I0 about
  one for one. The L 8u PMOS mirror is not the cause (0.3% over 1.4 V of Vds, deck not kept).
- Change: cascode XMC (w=4u l=2u, gate on g) between M4 and pbias: M4's drain stays near 0.26 V.
  No extra current; 0.31 V across XMC at 1.45 V, ss, 0 C.
- Run: ibias alone at tt, slow_cold and fast_hot, a cold start at each vbat (decks not kept).
- Result: +0.61% (tt), +0.66% (slow_cold), +0.56% (fast_hot) from 1.45 to 2.8 V, about 0.5%/V.
