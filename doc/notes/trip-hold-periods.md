# Trip bench: two hold periods, each window starting near its trip

2026-12-23, extracted core (bandgap and divider), trip and decide benches.

- Seen: CI's run of e340640 printed 220.3 CPU-minutes, over its 180, for the benches that had
  come to 149.0 in the run of e9483e4 a day before (doc/notes/ci-cost.md). The trip bench was
  two fifths of it. In a trip run at tt (seed 1) 33,328 time points went to 64 decisions of 2 us
  each, 470 points a decision: 8 decisions on the slope from 1.80 V to the falling window, 8 on
  its 1 mV approach, 22 in its fine part, and 14 on the rising window's approach after the 60 mV
  jump, which vref needs to forget (it was 8 mV high 4 us after the jump and 0.3 mV 18 us after).
  Only the decisions near each trip measure anything.
- Change (benches/include/hold_windows.spice): the cell is moved during the settle count, which
  has no latch edge and costs about 2,500 points. The monitor holds with the cell at 1.64 V; at
  50 us the cell goes over 6 us to 9 mV above the trip predicted from vref and tap A, and the
  falling window starts at the first decision, 0.5 mV a decision to 9 mV below the prediction
  and 1 mV to 15 mV below. After the falling toggle hold falls for 11.5 to 12.5 us, the cell goes
  to 2 mV below the rising trip expected from the falling trip's distance from its prediction,
  and a second settle count (corrected once more 19.5 us before its first decision) leads into
  the rising window, 0.5 mV a decision to 12 mV above a new prediction from tap B. post.py
  finds each window in its own hold period, and refuses a toggle within its first three
  decisions, a start outside its place, or the flag already set (the deck refuses that too).
- Runs: ngspice on the decks that benches/hold.py writes at 20d7309 (the move at 50 us), with the
  header and netlist of CI's run of cd3462e, seven at a time; the
  figures before are CI's run of e9483e4 on the same dies. Figures from benches/post.py trip.

| run | fall (V), before / now | rise (V), before / now | points, before / now |
|---|---|---|---|
| tt seed 1 | 1.59322 / 1.59335 | 1.67109 / 1.67102 | 33,328 / 24,401 |
| slow_cold seed 1 | 1.59730 / 1.59751 | 1.67534 / 1.67531 | 33,225 / 24,835 |
| slow_cold seed 2 | 1.61206 / 1.61181 | 1.69150 / 1.69160 | 33,828 / 21,624 |
| slow_cold seed 3 | 1.57634 / 1.57628 | 1.65393 / 1.65427 | 33,624 / 20,149 |
| slow_cold seed 4 | 1.62015 / 1.61999 | 1.69987 / 1.69973 | 33,776 / 21,668 |
| slow_cold seed 5 | 1.61069 / 1.61068 | 1.69009 / 1.69004 | 33,641 / 26,740 |
| fast_hot seed 2 | 1.61064 / 1.61025 | 1.68954 / 1.68926 | 33,423 / 20,713 |

  Every trip moved by less than one fine step (0.5 mV). The decide bench's deck at tt seed 1, with
  the move at 44 us (below), gave errors 0 and flag_us 67.9841 as before, with its hold-mode
  trips at 1.59244 and 1.67208 V (1.592 and 1.67221 before) in 17,901 points of windows against
  27,276.
- Failures on the way, each fixed before the runs above:
  - Moves at 40 and 56 us, the second read 16 us after the first move's end: the second
    prediction was 5 to 7 mV above the one at 68.8 us, since vref still rang from the first
    move, and the deck stopped with the cell outside its place.
  - One move from 1.80 V at 50.5 to 56.5 us: at slow_cold vref fell by 25 mV during the move,
    overshot by 3 mV at 64 us and settled only by 80 us, so the prediction at 68.8 us was 2.9 mV
    high; the falling window took 31 decisions and the rising one 14. Starting at 1.64 V makes
    the move about a fifth as large.
  - From 1.64 V, the prediction read at 44 us and the move at 44.5 to 50.5 us (commit cd3462e):
    in CI's run of that commit slow_cold seeds 2, 3 and 4 stopped with the cell 4.4 to 4.9 mV
    above the prediction at 68.8 us, below the deck's 5 mV, in the trip and the decide benches
    alike. vref still rings after its start-up at slow_cold: in CI's run of e9483e4 the
    prediction at 1.80 V was 2.5 to 3.7 mV off at 44 us, 1.7 at 48 us and 0.5 at 52 us. Read at
    50 us, the prediction came within 1.5 mV of the one at 68.8 us on the seven runs above.
  - xtrtol 3 in the windows: fast_hot seed 3 stopped with 'timestep too small' at x264 at
    194.5 us, as xtrtol 7 does (design review DR-22); the windows stay at 1.
- The falling window's start covers trips up to 7.5 mV above the prediction; the seeds of CI
  lie between 6.2 mV below and 2.3 mV above it.
- Found in review after CI's run of 4891f69: the deck took the second period's first latch edge
  to come 67 us after its first rising clock edge, as in the first period, but the first period
  spends its clock edge at 2.5 us leaving reset, so the second comes one cycle earlier (66 us).
  The second period's prediction was then read 0.3 us after its first latch edge, and that first
  decision ran at xtrtol 7. post.py had read the prediction before the edge all along, so no
  figure was wrong. The deck now times the second period from 66 us and stops if latch_h rises
  between the falling window's end and the rising window's prediction; on the decks of 4891f69's
  CI at tt seed 1, slow_cold seed 3 and fast_hot seed 2 the falling trips are unchanged and the
  rising ones moved by 0 to +0.26 mV, and the decide deck at tt seed 1 still gave 0 wrong flags.
