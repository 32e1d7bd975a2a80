# comparator: inner nodes discharge slowly when vbat_sw falls

Seen: tt, one decision, then at 66 us vbat_sw, on_h, the pbias current and both inputs fall to
0 V in 50 ns. 1 us later the preamplifier outputs sit at 0.44 V and the tail at 0.39 V; after
1 ms they are still at 0.20 V and 0.19 V, and the latch nodes at 0.06 V. outp and outn sit at
-11 mV (coupled below vss by the falling rail, held by the output NMOS).

Cause: with every rail at 0 V, each inner node is tied to vss or to vbat_sw only through
channels that are now in subthreshold (the NMOS diode loads, the input and reset PMOS), so it
decays slowly. The block's ports carry no signal that is high while it is off: on_h is 0 then,
and an NMOS pull-down needs a gate at a raw-vbat high level (on_hb).

Change: the comparator now has on_hb as a port and seven off clamps (sg13_hv_nmos w 0.5u l 2u,
gate on_hb) on tail, ap, an, x, y, outp and outn, as ibias has on its diode gates, so those
nodes are tied to vss while the monitor is off. They are off while it is on. The latch's inner
stack nodes p, q and lt are not clamped; they are small and sit between devices that are off.
Their decay was not measured again.

Run: `signoff sim signoff/kosdip.toml ramp trip --corner tt` at commit e996b69 (schematic
comparator, extracted core), then every row of CI's run at the three corners.

Result: at tt the ramp gives 0 toggle errors and the trip bench 1.5992 V falling and 1.6816 V
rising, as before the clamps; CI met every comparator row at the three corners.
