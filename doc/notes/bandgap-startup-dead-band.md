# bandgap: the core fell back to zero current after its start-up released

2026-12-21, schematic, tt 0 C and slow_cold (ss, 0 C, 1.45 V).

- Seen: with a latched start-up that injected into the Q1 diode node only, vref ended at 3 mV at
  slow_cold and 20 mV at tt 0 C. The amplifier, woken by pbias, slewed ng down for about 18 us
  (0.05 V/us into 2 pF). vref overshot to 1.29 V, and ng was then slewed up past its operating
  point into the zero-current state, where both diode nodes are resistors only and the slower Q2
  side (behind R1) held the amplifier in the wrong direction. At fast_hot the start-up latch began
  half set: sx was coupled to 1.08 V by the injector gate as vbat_sw rose (block decks of that
  cut, not kept).
- Cause: the loop needed large excursions of ng at the amplifier's slew rate, and the pre-charge
  covered only one side. Nothing set the latch's state at power-up.
- Change: (1) while active the start-up also pulls ng down through 2 Mohm of rhigh (XRPD, XSU,
  on the Cc node) until the copied core current (XMS1, XMS2) releases the latch. So ng is preset
  near its operating value before the amplifier has current. (2) It injects into Q2 as well as
  Q1. (3) Cmim capacitors XCSX (sx to vss) and XCSY (sy to vbat_sw) set the armed state. (4) The
  preset switch had been above its resistor, which made it a source follower that could not pull
  at ss 0 C, so it was moved to the vss side. (5) The Rz-Cc compensation (see
  bandgap-phase-margin.md) damps the recovery.
- Run: block decks of the final netlist for 200 us (not kept): tt, slow_cold, fast_hot, tt 0 C, tt 70 C,
  tt at 1.45 V and 2.8 V, ff 70 C at 1.45 V, ss 0 C at 2.8 V; 5 mismatch seeds at tt.
- Result: starts everywhere run; vref within 0.3 mV of its 200 us value by 37.7 us after on at
  worst (slow_cold), against 55 us. Open: the Q1 node peaks at 0.593 V at tt 70 C and 0.548 V
  at ff 70 C, 1.45 V, below the 0.6 V asked in design review DR-4. The core starts there
  nonetheless, because ng is preset.
