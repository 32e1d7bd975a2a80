# Simulation: a digital clock into the sequencer stops the hold-mode benches

The analog 1 MHz clock costs time points at every edge although it drives only the sequencer's
input bridge. In a 90 us hold-mode run at tt (schematic, cell at 1.80 V), 8,352 time points
fell to 6,012 when the clock came from an XSPICE d_osc (a constant control, posedges at
0.5 us + k us) wired straight to the d_cosim instance. The cold settle was nearly free, and
each hold-mode decision still took about 460 points, most of them at the latch_h edges.

In the trip bench, whose cell ramps after a stop and resume, the same clock stopped every run
with 'Timestep too small' (timestep 3e-19 s) about 1 ns after a clock posedge. This happened at
tt, slow_cold and fast_hot on the extracted core (KLU) and at tt on the schematic (KLU and
Sparse). Just before the stop, d_cosim printed 'XSPICE time is behind vtime', which suggests
that the analog solver rejected a step after the co-simulation had already moved to the clock
event. The cause inside XSPICE was not followed further.

The benches keep the analog clock through 100 ohm, with which the trip and decide benches ran
through at every corner.

Runs: three copies of a 90 us hold-mode deck (Sparse, KLU, and KLU with the d_osc clock), and
the trip bench with the d_osc clock at tt, slow_cold and fast_hot on the extracted core and at
tt on the schematic with Sparse and with KLU. None of these decks was kept; the trip bench as
committed at 9be141b has the analog clock.
