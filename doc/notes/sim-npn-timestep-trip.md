# Simulation: the trip bench stopped once at a Q1 unit

2026-12-22, extracted core, tt, trip bench.

- Seen: one trip run (KLU, the cell taken from 1.80 V to the falling window in a single 10 us
  ramp) stopped with 'Timestep too small' at 125.5 us, at a latch edge, with trouble at the
  npn13G2 unit xafe.xbg.x264 of the extracted bandgap (a draft of the trip deck, not kept).
- Cause: not found. It is the failure described in the note on npn13G2 timesteps, at a latch
  edge as there. The same deck at slow_cold and fast_hot ran through.
- Change: none aimed at it. The approach to the falling window was changed for another reason
  (the note on vref ringing after the jump), which moved every later time point.
- Run: the changed deck at tt with KLU and with Sparse (the Sparse copy was not kept), and
  `signoff sim signoff/kosdip.toml trip --corner tt,slow_cold,fast_hot --samples 0` and
  `--corner tt --samples 5` at commit 9be141b.
- Result: every one of these runs went through. A run that stops still gives no figure and
  fails its row.
