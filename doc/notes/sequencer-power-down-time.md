# Sequencer: on and busy fall up to 69 us after the strobe

Seen: at settle 64 the first logic bench held on and busy to 68 us after the strobe, and
measured 68.98, 68.50 and 68.02 us for strobes 20, 500 and 980 ns after a rising clock edge (six
failures). The flag is valid when cap falls, 67.02 to 67.98 us after the strobe, within 68 us at
every phase.

Cause: the cycle table of the architecture counts from the first rising edge after the strobe.
The strobe passes two synchroniser flops, on rises at the third edge, the settle count runs 64
cycles from there and the decision takes two more, so on falls 68 cycles after that first edge,
68 to 69 us after the strobe. The 68 us limit in that table is the flag's, and the check on on
and busy had been written from the table's cycle numbers read as microseconds.

A change was tried on a copy: one-flop synchronisers, with the state flops as the second stage.
on then falls within 68 us, but several flops sample the first stage, which has less than a
period to resolve. It was not adopted.

Change: the bench now requires on and busy to fall exactly 68 cycles after the strobe's first
rising edge (checks on_off_at_cycle_68 and busy_off_at_cycle_68), and keeps the flag's 68 us
check (flag_by_68us). A settle count one cycle long fails all three at every strobe phase.
