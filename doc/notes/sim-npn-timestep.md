# 'timestep too small' at an npn13G2 unit of Q1

The whole-circuit benches stopped with "Timestep too small ... trouble with xafe.xbg.xq1_1
(npn13G2)" near a latch edge, the strobe's power-up, the chip reset's release or a cap edge, at
times that moved with every integration setting (76.5 us at tt with gear and reltol 1e-4; 109,
173 and 181 us in the first trip bench at slow_cold). The cause was not found. The stops follow
the four Q1 units (one node, four times Q2's current density) when a fast edge reaches the
bandgap through the switched rail, and the kit's VBIC card has an inner epi node with almost no
capacitance (qco 1e-18) while a diode-connected unit sits at Vbc = 0. That is a suspicion, not a
shown cause.

Two changes made the runs complete. A 3.75 pF MIM now decouples vbat_sw in vswitch, because the
comparator's latch and the shifters' edges kicked the switched rail and, through the core
mirror, the Q1 node. The configuration runs gear integration with reltol 1e-4 and cshunt 1e-15
(1 fF on every node, far below the 20 to 50 fF wire loads). reltol 1e-3, with or without xtrtol
7, halves the cost of the first 100 us but stopped the hold-mode trip bench at the Q1 units at
tt, slow_cold and fast_hot, so it is not used. gmin 1e-11, abstol 1e-11, vntol 1e-5, maxord 1,
itl4 100 and trap integration each moved the stop without removing it (runs of the first cut,
whose decks were not kept).

What runs now is the configuration's `method=gear reltol=1e-4 cshunt=1e-15`. CI's runs of every
bench at tt, slow_cold and fast_hot complete with it; a run that stops gives no figure and its
row fails.
