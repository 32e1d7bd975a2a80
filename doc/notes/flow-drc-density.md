# Flow: the kit's minimal DRC deck fails the routed sequencer on density

Seen: with density rules on, the kit's minimal KLayout deck (sg13g2_minimal, as the stock
flow's drc target runs it) reported 15 markers on the routed sequencer. Each was a density or
coverage rule (AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d
and TM2.c/d), and no other rule had a marker. The flow had counted the deck with density rules
off.

Cause: the block had no fill. The core is 25 % used and its free sites held plain filler
cells, and the band of about 18 um between the core and the die's edge holds little beyond the
pins and the TopMetal ring. The stock flow's metal fill was off.

Change: the layout is now filled in two steps, and the deck runs on the filled layout with
density rules on. Every marker counts.

- Every free site is filled before detailed routing, with sg13g2_decap_8 and sg13g2_decap_4
  first and then sg13g2_fill_2 and sg13g2_fill_1. The router therefore sees the decap cells'
  Metal1. The stock filler step after routing then finds no gap.
- The kit's three filler macros (sg13g2_filler_ActGatP, sg13g2_filler_Metal and
  sg13g2_filler_TopMetal) are run on the final GDS after the flow, in the order of the kit's
  filler script. They run in one batch KLayout process on one thread and write 6_filled.gds
  in the run folder. The macros fill only inside a seal ring, so a ring is drawn on EdgeSeal
  just outside the die for the run and removed before the layout is written.
- The metal filler leaves 0.8 um between fill squares on Metal1 to Metal5. The kit's defaults
  are 1.5 um (Metal1, Metal2) and 2.0 um (Metal3 to Metal5). Its dialog accepts any space down
  to 0.42 um, but batch mode keeps the defaults, so the flow runs a copy of the macro in the run
  folder with the five values replaced.

The stock flow's own metal fill (FILL_CONFIG) was also tried on the routed block. It reached
less than the kit's filler (Metal2 9 %, Metal3 12 % of fill), so it stays off.

Note that no free site is left for antenna diodes once detailed routing starts. The route has
needed none so far.

Run: `make flow` at commit e8601b7, and the minimal deck with density rules on, by hand, on
each attempt's layout (the earlier attempts were not kept). The maximal deck was run once by hand on the filled layout to check the fill's own
width and space rules.

Result: the filled sequencer has no marker in the minimal deck (with density rules) or in the
maximal deck. Slack is unchanged (0.375 ns slow, 0.098 ns fast). Density over the die, drawn
shapes and fill together:

| Layer | Rule | Bound (%) | No fill | Kit filler | Decap cells, kit filler | Decap cells, 0.8 um |
|---|---|---|---|---|---|---|
| Activ | AFil.g/g1 | 35 to 55 | 14.0 | 31.7 | 38.4 | 38.4 |
| GatPoly | GFil.g | 15 or more | 10.5 | 21.2 | 26.5 | 26.5 |
| Metal1 | M1.j/k | 35 to 60 | 12.6 | 23.8 | 34.8 | 42.7 |
| Metal2 | M2.j/k | 35 to 60 | 3.0 | 27.0 | 27.0 | 38.0 |
| Metal3 | M3.j/k | 35 to 60 | 2.5 | 24.0 | 30.0 | 43.5 |
| Metal4 | M4.j/k | 35 to 60 | 0.6 | 32.2 | 38.1 | 51.7 |
| Metal5 | M5.j/k | 35 to 60 | 1.1 | 32.0 | 37.7 | 52.4 |
| TopMetal1 | TM1.c/d | 25 to 70 | 18.0 | 35.5 | 35.5 | 35.5 |
| TopMetal2 | TM2.c/d | 25 to 70 | 18.3 | 37.8 | 37.8 | 37.8 |
| Markers | | | 15 | 8 | 3 | 0 |

The kit filler alone left AFil.g/g1, M1.j/k to M5.j/k, M1Fil.h/k and M3Fil.h/k. With decap
cells it left M1.j/k, M2.j/k and M3.j/k. The kit filler at 0.8 um without decap cells left
AFil.g/g1 (31.7 %) and M1.j/k (34.2 %), because the Activ filler cannot enter the rows. The
closest bounds in the flow are Metal2 (3 points above its minimum) and Metal5 (7.6 points below
its maximum).

`make flow` took 1 min 42 s and 107 s of CPU, against 1 min 33 s and 98 s without fill, on a
shared machine. Detailed routing took 27 s instead of 20 s with the decap cells in the rows,
the fill 4 s and the deck 1 s more.
