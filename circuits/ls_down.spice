.subckt ls_down vdd vss rst_n cap inp_h inn_h flag flag_b

* flag latch
XLP1 flag   flag_b vdd vdd sg13_lv_pmos w=0.3u l=2u ; w/l 0.15 so a write stack wins at 1.08 V
XLN1 flag   flag_b vss vss sg13_lv_nmos w=0.3u l=0.5u ; holds flag low
XLP2 flag_b flag   vdd vdd sg13_lv_pmos w=0.3u l=2u
XLN2 flag_b flag   vss vss sg13_lv_nmos w=0.3u l=0.5u

* write stacks
* a side is pulled only while cap and its comparator output are both high, so a comparator
* in reset (both outputs low) writes nothing
XWS1 flag_b inp_h ws  vss sg13_hv_nmos w=2u l=0.5u ; hv gate takes the comparator's rail
XWS2 ws     cap   vss vss sg13_lv_nmos w=1u l=0.13u ; lv, gated by cap at 1.2 V
XWR1 flag   inn_h wr  vss sg13_hv_nmos w=2u l=0.5u
XWR2 wr     cap   vss vss sg13_lv_nmos w=1u l=0.13u

* reset
XRIP rst_b rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum inverter for the reset
XRIN rst_b rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u
XRST flag  rst_b vss vss sg13_lv_nmos w=1u l=0.13u ; beats XLP1 as a write stack does
.ends ls_down
