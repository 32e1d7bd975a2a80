# comparator: inner nodes discharge slowly when vbat_sw falls

Seen: tt, one decision, then at 66 us vbat_sw, on_h, the pbias current and both inputs fall to
0 V in 50 ns. 1 us later the preamplifier outputs sit at 0.44 V and the tail at 0.39 V; after
1 ms they are still at 0.20 V and 0.19 V, and the latch nodes at 0.06 V. outp and outn sit at
-11 mV (coupled below vss by the falling rail, held by the output NMOS).

Cause: with every rail at 0 V, each inner node is tied to vss or to vbat_sw only through
channels that are now in subthreshold (the NMOS diode loads, the input and reset PMOS), so it
decays slowly. The block's ports carry no signal that is high while it is off: on_h is 0 then,
and an NMOS pull-down needs a gate at a raw-vbat high level (on_hb).

Change: none in this cut; the port list is the shared one. Every node has a DC path (a
channel) to vss or to vbat_sw, so the DC solution in sleep is 0 V everywhere and nothing draws
current from a rail (vbat_sw is held at 0 by vswitch). If hard ties are wanted, add on_hb as a
port and NMOS pull-downs (gate on_hb, w=0.5u l=1u) on ap, an, tail, x, y, outp and outn.

Run: scratch comparator folder, cmp_offstate.sp (tt, schematic).

Result: listed as open: nodes reach 0.2 V 1 ms after power-down and 0 V at the DC point.
