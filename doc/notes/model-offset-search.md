# Model bench: the offset search read a ringing vref

2026-12-22, extracted core, model bench.

- Seen: the first cut settled at 1.80 V as the trip bench does, brought the cell down to the
  prediction over 15 us and searched the comparator's offset from 87.5 us. At tt the first
  search decision saw -1.28 mV at the comparator's input where 0 was intended, and the
  decisions contradicted each other (no flag at -1.28 mV, flags from -2.9 up to -0.17 mV), so
  the search ended at the edge of its range. With the cell moved in 3 us instead, vref at
  slow_cold was still 0.5 mV off and rising 20 us after the move.
- Cause: the supply step from 1.80 V rings the bandgap for 20 to 30 us (see the trip bench's
  note on vref ringing after the jump to its window). The search sets each input from vref and
  vtap read 0.9 us before the preceding latch edge, and vref moved up to 0.4 mV in that time,
  which the preamplifier (time constant about 2 us) then carried into the next decisions.
- Change: the model bench settles cold at 1.60 V in hold mode, takes the prediction at 40 us
  and moves the cell there in 6 us, so vref has 23 us to settle before the first latch edge
  (time before the first decision costs a fifth of hold-mode time). The flag latch is held in
  reset from 68.9 us to the window, so no decision can set the flag. The comparator's input is
  held 4 mV above its threshold by the search source for three decisions before vref and the
  taps are read and the search starts. The search steps shrink by 1.4 per decision, not 2, so
  that a decision that the preamplifier's memory got wrong can be undone by later ones, and the
  offset is taken from the inputs read back at each latch edge, not from the intended ones.
- Run: model bench at tt, slow_cold and fast_hot, nominal and seeds 1 to 3. The steps above
  were drafts of the bench that were not kept; the final schedule is `signoff sim
  signoff/kosdip.toml model --corner tt,slow_cold,fast_hot --samples 3` at commit 9b765a7.
- Result: the applied inputs agreed with the intended ones within 0.3 mV, the searches ended
  with decisions both ways in all twelve runs, and the model's falling trip lay 0.7 to 3.0 mV
  above the transistors' (results in the model records note).
