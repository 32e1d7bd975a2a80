# Model: the clocked offset in place moved with the drawn comparator, the trips did not

2026-12-23, whole circuit, extracted circuit against schematics.

- Seen: with the comparator and ibias drawn, the model bench reads the clocked offset in place
  at -0.47 mV at tt without mismatch (`signoff sim signoff/kosdip.toml model --corner tt
  --samples 0` at e81be9b), against +0.09 mV with both blocks as schematics (the same command
  with them left out of the configuration) and 0.00 mV for the drawn comparator alone
  (comparator_offset). The model's falling trip moved from 1.6004 to 1.5990 V, while the
  transistors' falling trip stayed 1.5975 V, and the trip bench's 1.5986 V did not move either,
  so trip_error fell from 2.9 to 1.5 mV. At the twelve hold-mode crossings the offset reads
  -0.60 to -0.05 mV (+0.06 to +0.16 at e886dad) and trip_error 1.1 to 3.5 mV (crossings.md).
- Cause: not shown. The search reads its input as vtap less vref at each latch edge, and vref
  moves within about 10 ns of each edge; with the drawn comparator vref wandered by up to 1 mV
  between decisions at tt against 0.3 mV on the schematics (model.log, "quiet" lines), so the
  edge reading is the likeliest place. A change in the comparator's own threshold would have
  moved the transistors' trips, and it did not.
- Later run: the comparator bench with each input behind its source's resistance in the whole
  circuit (720 kohm for tap A, 1.9 Mohm for vref; `signoff sim signoff/kosdip_comparator.toml
  comparator --corner tt,slow_cold,fast_hot` at the commit that brings this paragraph) reads
  0.00 mV at the sources; the same deck with its inputs read at the comparator's pins (a
  variant run before that commit, not kept) gave -0.65 to -0.93 mV, where the kickback's mean
  current drops across the two resistances. The model's search reads its input at the
  pins, so this drop is likely much of what it reports; not shown in the whole circuit.
- Change: none. model_offset_tt (1.7 mV) and model_trip hold, and the comparator's own row
  judges its threshold on a quiet input.
