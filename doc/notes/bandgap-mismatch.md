# bandgap: vref mismatch above the architecture's budget line (open)

2026-12-21, schematic, tt.

- Seen: vref 0.5225, 0.4982, 0.4929, 0.4976 and 0.5047 V at seeds 1 to 5 (nominal 0.4997 V):
  sample sigma 11.7 mV (2.3%), driven by seed 1 (+22.8 mV, 3.7 mV between the diode nodes).
  The architecture's vref-mismatch line is about 1.04% (npn 0.76%, amplifier 0.5%, mirrors
  0.5%); design review DR-3 names 0.8% (block decks of the bandgap with the final netlist, not kept).
- Breakdown, from the vref sensitivity to 1 mV on each gate (decks not kept) times the kit's
  delvto sigma (4.5 mV um PMOS, 7 mV um NMOS):
  - amplifier: about 3.8 mV (0.76%). The NMOS loads XNA to XND (90 um^2, 2.2 mV/mV) give
    3.2 mV, the input pair (320 um^2, 5.1 mV/mV) 1.8 mV, and the PMOS top mirror 1.0 mV.
  - core mirror: 2.3 mV (0.45%). XM2 has 4.8 mV/mV (it moves the Q2 current and so dVBE),
    XM3 3.4 mV/mV, XM1 1.4 mV/mV.
  - npn: 10% a unit gives 5% on Q1 and 1% on Q2, 1.3 mV on dVBE times R4/R1 = 2.64: 3.5 mV
    (0.7%).
  - rhigh: 0.82% a unit (30-instance check); about 2 to 3.7 mV (runs with only the
    resistor section, 5 seeds).
  The sum of squares is about 6 mV (1.2%). The 5-seed sample is higher but too short to tell.
- Tried: NMOS loads and top mirror at 4x the area (same W/L): phase margin fell to 27 deg at
  slow_cold, and 5 MOS-only seeds showed no clear gain. A core mirror of 144 um^2 instead of
  64 um^2 is kept; it brought the MOS-only sample from about 6.5 to 5 mV.
- Next: larger loads together with a lower crossover (Cc up), paid for by a faster start-up
  preset (settling is 37.7 us at slow_cold against 55 us); XM2 and XM3 larger; a 30-seed run.
