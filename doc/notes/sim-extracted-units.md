# Extracted core: every rhigh unit a device again

With the drawn bandgap and divider in the models configuration, the charge bench at tt took
181 s against 32 s on the schematic (`signoff sim signoff/kosdip.toml charge --corner tt` at
commit 72c66bb, run side by side with `--schematic`). Magic's extraction gives each drawn rhigh unit its own device,
which undoes the merging that the schematic does for simulation (see sim-resistor-units.md):
about 550 units, 44 dummy npn13G2 and 18 dummy rhigh units, the input pair and other wide MOS as 10 um
fingers, and about 2,900 coupling capacitors, most of them under 0.2 fF.

layout/reduce.py now turns the extraction (`signoff extract signoff/kosdip_core.toml`) into the
netlist that the whole-circuit benches simulate (`make reduced`, the cells' `extracted` key). It
joins series runs of units through unlabelled nets by the schematic's own rule (the units'
length plus 0.118 um a joint), joins parallel MOS fingers, drops dummies, restores selft=0 on the
npn13G2 units, and moves coupling capacitors under 0.2 fF to vss, half from each net. The
divider becomes three resistors (below tap B, B to A, above A) and the bandgap seven plus its two
bent start-up resistors; 97% of the extracted capacitance stays (1555 of 1595 fF in the divider,
3219 of 3333 fF in the bandgap), the rest being capacitance between nets that were joined.

The charge bench at tt then takes 35 to 37 s and gives 0.2399 nC a sample, against 0.2400 nC on
the whole extraction and 0.2373 nC on the schematic (the same runs). The analog configuration
kosdip_core still judges the core on signoff's own extraction.
