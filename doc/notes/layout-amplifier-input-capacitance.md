# bandgap layout: wiring on the amplifier's inputs cost phase margin and settling time

2026-12-22, extracted bandgap.

- Seen: on the first layout the stab bench's phase margin was 55.9 deg at tt and 50.3 deg at
  slow_cold, against 63.5 and 59.7 deg on the schematic (`signoff sim signoff/kosdip.toml stab
  --corner tt,slow_cold --samples 0`, with and without `--schematic`), and vref took 30.5 us to
  settle at tt in the startup bench against 19.7 us on the schematic. The margins come from
  layout/reduce.py's reduction of the extraction with its floating rhigh nodes tied to ground
  (see stab-extracted-operating-point.md), in copies of the stab decks at tt and slow_cold. The
  first layout and those copies were not committed.
- Cause, from the same copies with capacitors removed net by net: with every wiring capacitor
  of the bandgap removed the margin at slow_cold was 60.2 deg; without those on ta and tb alone
  58.3 deg; without those on da, db and dp 51.1 deg; without those on ng 50.3 deg. In the
  startup bench (a copy of its deck, 29.0 us) vref settled in 19.5 us with no
  wiring capacitance and in 20.8 us without that on ta, tb, da and db. The amplifier's inputs
  sit on 0.8 Mohm taps and carried about 90 fF each, mostly coupling to the neighbouring Metal2
  tracks of the shared channel, 0.4 um away.
- Change: bus tracks at a 1.6 um pitch instead of 0.8 um, which took ta and tb to 67 fF and the
  margin to 57.7 deg at tt and 52.5 deg at slow_cold. Each resistor part's chain was then made
  to run out on every second unit and back on the others, so that both its ends sit at the
  row's left end, beside the amplifier's pair and NMOS mirrors, and ta and tb got vss tracks on
  both sides; neither moved the margin (57.5 and 52.3 deg). ta and tb now carry 70 to 73 fF, of
  which 38 fF is to tail, their own pair's source, which hardly moves in the loop (removing it
  gained 0.6 deg). The bandgap grew from 112,600 to 135,200 um^2.
- Result: on signoff's full extraction of the final layout, 58.4 deg at tt and 53.4 deg at
  slow_cold, and vref settled in 28.9 us at tt (the stab and startup benches at commit 72c66bb
  on signoff's own extraction, from a copy of the configuration without the `extracted` key),
  all within their rows (45 deg, 60 us). The rest of the loss is
  the inputs' capacitance to ground and to tail; a shorter channel (a second PMOS row, or the
  long-L devices turned on end) is the next step.
