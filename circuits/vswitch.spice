.subckt vswitch vbat vss on_h on_hb vbat_sw

* header, two stacked so only the lower one leaks in sleep
XP1 mid     on_hb vbat vbat sg13_hv_pmos w=8u l=1u ; 23 mV drop at 3 uA, 1.45 V, ss 0 C; l 1u keeps dibl out
XP2 vbat_sw on_hb mid  vbat sg13_hv_pmos w=8u l=1u

* rail clamp and decoupling
XN1 vbat_sw on_hb vss  vss  sg13_hv_nmos w=1u l=10u ; empties the rail in under 1 us, slow enough for the pbias clamp
XCD vbat_sw vss cap_cmim w=50u l=50u ; 3.75 pF against the latch's ns spikes on the rail
.ends vswitch
