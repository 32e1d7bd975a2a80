# Model bench: the noise deck's operating point found a wrong bandgap state

2026-12-22, extracted core, model bench.

- Seen: the noise deck (the front end at dc, monitor on, latch low, without KLU) reported vref
  at 0.824 V at tt and 0.424 V at slow_cold, against 0.50 V in the transient. The log showed
  gmin and source stepping failing and ngspice falling back to its transient operating point.
  With the transient's node voltages as .nodeset values and itl1 = 1000, two of nine seeds
  still landed at 0.57 and 0.61 V, and one try reported "singular matrix" at the bandgap's node
  ncz.
- Cause: the bandgap's dc matrix is nearly singular, and from a poor start the iteration
  settles in another state of its loop. The fallback searches are slow (20 to 60 s a try).
- Change: the transient logs every named node of the front end where vref and the taps are
  read, and the noise deck starts from those values (the latch's own nodes excepted, since they
  are read with latch_h high). The deck is solved with itl1 = 1000, 1 Tohm from every node to
  ground, vntol = 1e-4 and abstol = 1e-10; a pivoting setting and the plain one follow if that
  fails. The bench fails unless the deck's vref lies within 1 mV of the transient's and on_h,
  latch_h and sel_h are where they belong.
- Run: the noise decks of the model bench's twelve runs (three corners, nominal and seeds 1 to
  3) by hand with each setting (those copies were not kept), then `signoff sim
  signoff/kosdip.toml model --corner tt,slow_cold,fast_hot --samples 3` at commit 9b765a7.
- Result: the first setting converged in all twelve, vref within 0.25 mV of the transient's.
  The 1 Tohm shunts draw 0.5 pA at 0.5 V, nothing beside the branch currents. The divider tap
  shows 80 to 100 nV/rtHz at 1 kHz, the thermal noise of its source resistance (about 470
  kohm), so rhigh is noisy in .noise.
