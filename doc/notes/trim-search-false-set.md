# Trim search: a false set after the major carry left one die a step low

2026-12-22, the trim bench over 30 seeds at tt (`make trim-seeds` at commit 47e104e), extracted
core.

- Seen: 29 seeds trimmed to within -5.2 and +1.8 mV of 1.600 V; seed 28 ended at s = 0 with a
  falling trip of 1.5915 V (-8.5 mV), missing trim_trip_half by 0.5 mV. Its prediction from
  vref and tap A was s = +1. The flag set at the second decision after the word went from s = -1
  to s = 0, while the window then measured that code's trip 4.9 mV below the search's cell.
- Cause: when the word passes a carry, groups that were shorted open, and their nodes start at
  the shorted level; the channel charge of the switches turning off goes into the same
  high-impedance nodes. At s = -1 to 0 four switches open and one closes: tap A fell 14 mV at
  once and recovered with a time constant of about 1.5 us (0.4986 V 3 us later, 0.4994 V at
  the end). vref dipped 1.6 mV with it. The first decision, 0.75 us after the change, and the
  second, 2.75 us after, saw tap A low, that is a trip above its final value, and the second
  set the flag. In hold mode sel then takes tap B, so the set sticks and the search stops.
  A step that only closes switches moves tap A down towards its final value and cannot set
  the flag early; only carries can.
- Change: the search keeps its hold-mode steps, but a set is checked from cold. Hold drops,
  rst_n clears the flag, and hold rises again for a settle of 64 cycles at that code, so the
  string starts discharged and settles before the first decision. A set within four decisions
  confirms the code; none moves the word one step up, while the monitor is off, and the check
  repeats (three tries at most). This is what a tester does at no cost in accuracy: the code
  is judged in the monitor's own sampled start-up, the way it is used.
- Result: over the same 30 seeds at tt every error lies within -4.25 and +1.75 mV. Seeds 14, 25
  and 28 set the flag one step early in hold mode, each right after a carry; the check from cold
  did not confirm it and took the next step, so seed 28 now trims to s = +1 and 1.59975 V
  (-0.25 mV). A check adds about 75 us of simulation to a run.
- Runs: the 30-seed record before the change is kept in doc/notes/trim-seeds.md as the first
  attempt; the runs after it are there too.
