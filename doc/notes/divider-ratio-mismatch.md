# divider: ratio mismatch 0.11% with 19 um^2 units

Seen: 336 rhigh units of w=2u l=9.5u (6384 um^2 in all, above the 6000 um^2 floor) gave
sigma(kA)/kA = 0.113% and sigma(kB)/kB = 0.099% over 15 seeds at tt (res_typ_mismatch and
mos_tt_mismatch), against the 0.1% divider-ratio line (architecture, Budgets).

Cause: the kit draws, per instance, 5%/sqrt(W L in um^2) on the sheet resistance and 10 nm on
W and L. For a 2u x 9.5u unit that is about 1.3% a unit, and kA = 105/336 takes
sqrt((1 - kA) / (kA N)) = 0.081 of it.

Change: units w=2.5u l=12u (30 um^2; 10080 um^2 in all). The string stays at 2.29 Mohm (the
squares are the same) and the counts (336, taps at 100 and 105) are unchanged.

Run: the divider alone, seeds 1 to 15, tt, 2.2 V, schematic. The decks were not kept.

Result: sigma(kA)/kA = 0.090%, sigma(kB)/kB = 0.079% (15 seeds). Cost: the rhigh's own
capacitance slows the tap: vtap is 0.043 mV from final 5 us after on at slow_cold, 1.45 V
(limit 0.1 mV; 0.003 mV with the smaller units).
