# Trip bench: vref rings after the jump to the falling window

2026-12-22, extracted core (bandgap and divider), slow_cold, trip bench.

- Seen: with the cell stepped in 0.5 us from 1.80 V to the falling window's start (the predicted
  trip plus 15 mV, a 182 mV step), the falling window toggled at its 7th decision at 1.6115 V,
  9 mV above the predicted trip of 1.6027 V, and post.py refused the run. The same bench had
  found 1.6024 V on the schematic.
- Cause: the supply step reaches the bandgap through vbat_sw. On the extracted core, vref fell
  by 39 mV, came back through zero after about 6 us, overshot by 9.5 mV at 8.5 us and was still
  2.6 mV high 12.5 us after the step (8 mV at the cell), which moved the trip above the cell.
  On the schematic the same step gave a 16 mV dip and a 1.1 mV overshoot.
- Change: the cell leaves 1.80 V just after the first decision and slows down on its way to the
  window (to the predicted trip plus 60 mV in 5 us, plus 27 mV in 5 us, plus 15 mV in 6 us),
  and the jump from the falling toggle to the rising window takes 4 us. post.py now finds each
  window where the cell reaches its start and requires the flag to hold on the way.
- Run: `signoff sim signoff/kosdip.toml trip --corner tt,slow_cold,fast_hot --samples 0` at
  commit 9be141b, extracted core (rhigh units joined).
- Result: on the way to the falling window, the cell stayed at least 16.8, 16.0 and 18.4 mV above
  the momentary trip (vref over the tap A ratio) at tt, slow_cold and fast_hot, and the windows
  toggled after 23 to 29 decisions. The trips were 1.5992, 1.6020 and 1.6030 V falling and
  1.6816, 1.6845 and 1.6851 V rising. The approach costs 6 decisions.

The slope and the rising window's approach were replaced on 2026-12-23 by two hold periods whose
windows start near their trips, the cell moved during each settle count
(doc/notes/trip-hold-periods.md).
