# Trip bench: the fine pass read the edge of its own window

2026-12-21, schematic, tt and slow_cold, trip bench.

- Seen: the first trip runs read hysteresis of 93 to 113 mV where the divider's taps (105 and
  100 units of 336) give 80 mV, and falling trips that lay at the same 10 mV lattice in every
  seed (1.5833, 1.5733, 1.5633 V). The decisions of one run (tt, seed 1) showed the flag
  toggling on the 4th decision of each fine ramp, 3 decisions after the jump to its start.
- Cause: the bench. The coarse pass (10 mV a decision, 5 mV/us) reads the cell when the flag
  moved, which lies past the trip by one decision, by the preamplifier's lag (its differential
  time constant is about 2 us: some 10 mV at the cell at that rate) and by its memory of the
  last decisions: 20 mV and more. The fine window began only 20 mV back, so the fine pass
  toggled at its start, on the preamplifier's memory of the jump, and the figure was the window's
  edge.
- Change: the fine window reaches 40 mV back from the coarse figure (2 mV beyond it), and
  benches/post.py refuses a trip found within the first 8 decisions of a fine ramp (a test gives
  it a toggle 3 decisions into the ramp).
- Run: the trip bench of that time at tt; its deck and the make target that ran it were replaced
  by the hold-mode windows and were not kept.
- Result: falling trip 1.5993 V, rising 1.6812 V, hysteresis 81.8 mV, matching the taps. The
  comparator's kickback on vref (2 Mohm, tau about 0.8 us) was the first suspect; these figures
  show it does not add hysteresis that the bench can see.
