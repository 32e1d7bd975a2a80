# Model bench: the falling window flagged at its first decision

2026-12-22, extracted core, slow_cold, model bench.

- Seen: with the cell raised to the window's top (the model's trip plus 12 mV) right after the
  offset search and the flag latch released before the next latch edge, the first decision of
  the window set the flag, and the bench refused the run.
- Cause: the preamplifier remembers the search's last inputs, a few tenths of a mV below its
  threshold, for several microseconds. The window's first input was only 1.4 us old.
- Change: the cell rises to the window's top in 3.7 us after the search's last decision and
  stays there for two more decisions with the flag latch in reset; the latch is released 0.6 us
  before the window's first edge. A first version with one such decision and a 2.2 us rise still
  flagged at tt seed 3, where vref rose by 3 mV after a 17 mV rise of the cell, and with the
  comparator fault (a 4.9 mV offset, a rise of 28 mV).
- Run: model bench at tt, slow_cold and fast_hot, nominal and seeds 1 to 3, and at tt with the
  comparator fault applied to a copy (`signoff sim signoff/kosdip.toml model --corner
  tt,slow_cold,fast_hot --samples 3` at commit 9b765a7; the drafts before it were not kept).
- Result: every window started unflagged and toggled at its 10th to 12th decision.
