# Trim: the switch gates driven from the 1.2 V pins, without shifters

2026-12-22, design choice for the trim switches, schematic and extracted core.

- The plan: the five trim bits reach the divider's switches through five more copies of ls_up
  on vbat_sw (architecture, Trim, level shift).
- Seen with that plan: each ls_up copy carries its cross-coupled latch, its keepers, two 14 fF
  capacitors and buffers sized for about 1 pF, and each powers up with vbat_sw at every wake-up,
  though the trim word is static. A side-by-side run of the two netlists' charge and sleep
  benches was made on an uncommitted netlist and is not kept, so no figure is given for it here.
- Change: the switches sit at the string's foot, with their sources within 0.2 V of vss at the
  highest cell (2.8 V, the lowest code: 30 units of 512 below the top switch), so the 1.2 V word
  turns them on directly. Their gates are sg13_hv oxide, which the 1.2 V rail cannot stress, and
  they draw nothing, so nothing in the battery domain is a 1.2 V device and nothing draws in
  sleep. trim4 is inverted by a 1.2 V inverter on vdd (trim_inv, l 0.5u for its leakage), so the
  all-zero word is the untrimmed code. With vdd at 1.08 V (slow_cold) the overdrive is lower than
  a shifted 1.45 V gate would give, so the switches are w 48u l 0.45u in four fingers: each one's
  drop at code 31 is under 2% of a unit's (row trim_switch_ron, 5% at most).
- Cost and result: the charge and sleep rows stay met (CI's run in the datasheet); the switches
  add 48 um of hv gate each to the 1.2 V pins, which the SoC's fuse or register outputs drive
  statically.
- Hazard found later: the wide switches' channel charge and the opened groups make tap A dip
  for microseconds after a carry in the word (doc/notes/trim-search-false-set.md); the word
  is static in use, and the trim procedure confirms its code from cold.
