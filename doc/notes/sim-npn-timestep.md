# Simulation: 'timestep too small' at an npn13G2 unit of Q1

2026-12-21, schematic, all three corners.

- Seen: the whole-circuit benches stopped with "Timestep too small ... trouble with
  xafe.xbg.xq1_1 (npn13G2)" at a latch edge, at the strobe's power-up, at the chip reset's release
  or at a cap edge, at times that moved with every integration setting: 76.5 us (tt, gear, reltol
  1e-4), 1.04 us (slow_cold, bandgap and comparator alone), 109, 173 and 181 us (trip bench,
  slow_cold), 283 us (trip bench, tt). reltol, trtol, itl4, maxord, trap integration and selft=1
  each moved the failure without removing it.
- Cause: not found. It follows the Q1 units (four npn13G2 on one node, at four times Q2's current
  density) when a fast edge reaches the bandgap through the switched rail; the kit's VBIC card
  has internal nodes with almost no capacitance. (The card's ikp reads '.00E-04', that is zero; a
  scratch copy with 1e-4 failed the same way, so that is not it.)
- Changes: (1) design: a 3.75 pF MIM on vbat_sw in vswitch. The comparator's latch and the
  shifters' edges kicked the switched rail, and through the core mirror the Q1 node; with the
  capacitor the bandgap-and-comparator run that had stopped at slow_cold ran through (scratch
  lead/cmp, dec_a, dec_b against dec_c). (2) simulator settings in the configuration: cshunt
  = 1e-15 (1 fF on every node, far under any wire load here, 20 to 50 fF), xtrtol = 7 (ngspice
  otherwise lowers trtol to 1 for XSPICE parts; a third fewer steps), reltol = 1e-3 (ngspice's
  default), and a 20 ns step ceiling from the tran lines.
- Run: the trip bench's coarse pass at slow_cold to 200 us with the capacitor (scratch lead/hbt,
  g1 to g8): gear reltol 1e-4 stopped at 181 us; trap stopped at 103 us; chgtol 1e-12 at 136 us;
  reltol 1e-3, abstol 1e-11, gmin 1e-11, cshunt 1e-14, and xtrtol 1 ran through. reltol 1e-3 was
  the fastest (114 s) and changes no conductance of the circuit, so it was kept.
- Result: CI's runs show where it still stops; a run that stops gives no figure, its row fails
  and is listed as pending with this note as its reason.
