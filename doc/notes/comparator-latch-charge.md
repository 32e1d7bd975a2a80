# comparator: latch charge on slow latch_h edges

Seen: with reset PMOS w=1u l=0.5u (x, y) and w=0.5u l=0.5u (p, q), a clocked tail w=2u l=0.5u,
latch inputs w=4u l=1u and regenerative and output devices w=1u l=0.5u, the comparator drew
688 nA averaged over one 2 us decision period at tt, 2.2 V, with 100 ns latch_h edges (preamp
400 nA): 0.58 pC a decision, against a budget of 0.5 uA on average while on (architecture,
Budgets); 605 nA at fast_hot, 2.8 V.

Cause: while latch_h crosses the middle of the rail, the reset PMOS and the clocked tail are
both on, so current flows from vbat_sw through the reset PMOS, the latch and the tail, the
longer the slower the edge; the rest is the charge of the latch's own nodes and the outputs.

Change: (1) reset PMOS w=0.5u l=2u (all four), clocked tail w=1u l=1u; (2) clocked tail
w=0.5u l=1u, latch inputs w=2u l=1u, regenerative pairs and output inverters w=0.5u l=0.5u.
Reset of x and y still takes about 30 ns (0.5 us available between decisions in hold mode).

Run: the comparator alone at tt with 100 and 50 ns edges, fast_hot with 20 ns and slow_cold
with 100 ns, and ten offset seeds at tt, schematic. The decks were not kept.

Result, averaged over a 2 us decision period (before, after 1, after 2): tt 100 ns edges 688,
541, 491 nA; tt 50 ns edges 569, 498, 466 nA; fast_hot 20 ns edges 605, 580, 504 nA;
slow_cold 100 ns edges 431, 429, 422 nA. A sample (one decision in 66 us) averages about
402 nA at tt. Decision time for 1 mV: 11 to 19 ns at the three corners (was 9 to 17 ns).
Clocked offset sigma over 10 seeds at tt: 1.25 mV (1.17 mV before step 2). Kickback on the
inputs halved (-0.9 mV common mode at tt). Hold mode at fast_hot: 496 to 504 nA, at the line.
