# comparator: preamplifier gain below 20 with a 0.7 cross-coupled load

Seen: first cut of the preamplifier (PMOS pair w=20u l=2u, tail 2 x I0; NMOS diode loads
w=2u l=20u in parallel with a cross-coupled pair of 0.7 of their width) gave a gain of 11.5 at
the latch instant (tt, 2.2 V, 1 mV input; preamp outputs 63.9 us after a cold start), against
at least 20 (design review, DR-7).

Cause: the differential load conductance is gm(diode) - gm(cross), about
2 I (1 - a) / ((1 + a) Vov) for a cross-to-diode width ratio a. With a = 0.7 it is still 0.18 of
the diode's alone, while the weak-inversion input pair gives gm/I of only about 27 /V.

Change: a = 0.85 (cross-coupled w=1.7u against diode w=2u) and L from 20u to 30u on all four
loads (higher Vov, 60 um^2 diodes: less offset from the loads). The ratio is a width ratio
between devices of one type, length and gate voltage, so it does not move with corner; a stays
well below 1 (mismatch moves it by about 1%), so the preamplifier never latches by itself.

Run: the comparator alone, one decision each at tt (2.2 V), slow_cold (1.41 V) and fast_hot
(2.8 V), schematic. The decks were not kept.

Result: gain 27.8 at tt, 29.3 at slow_cold (1.41 V), 26.1 at fast_hot (2.8 V). Cost: the
preamplifier's differential time constant is about 2 us (-3 dB at 76 kHz: load gate area times the raised
differential resistance), which shows as a lag of +-0.3 mV at the tap in a ramp of 0.2 mV a
decision every 2 us; a cold sample (64 us settle) is not affected.
