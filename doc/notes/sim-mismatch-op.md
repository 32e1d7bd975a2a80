# Simulation: the operating point failed in mismatch samples

2026-12-21, schematic, tt with seeds.

- Seen: the charge bench's three seeds and one of the startup bench's stopped before time 0:
  "singular matrix" at divider and bandgap resistor nodes through gmin and source stepping, then
  "Transient op failed, timestep too small". Nominal runs passed.
- Cause: with the monitor off, the divider string, the bandgap's resistors and the comparator's
  inputs sit at 0 V behind devices in deep cutoff; with mismatch draws the off-state matrix is
  nearly singular and the solver's continuation methods do not find it. Each block alone solved;
  the divider with the comparator and the latch shifter did not.
- Change: every bench starts from every node at 0 V (tran ... uic) with the cell and the 1.2 V
  rail rising over the first microsecond, a power-on; the strobe comes 9 us later, with the
  monitor settled off. The decide bench presets the flag latch by .ic, which uic keeps. This is
  also what the specification asks of a cold sample: every node discharged.
- Run: `signoff sim signoff/kosdip.toml charge startup --corner tt --samples 3` on the schematic
  netlists of commit 567507f.
- Result: all six ran: 0.223 to 0.231 nC per sample; vref settling 19.4 to 20.5 us.
