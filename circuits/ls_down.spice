* ls_down: brings the comparator's decision down into the 1.2 V output latch that holds the
* flag through sleep.
* Ports: vdd vss rst_n cap inp_h inn_h flag flag_b.  Domain: vdd (lv MOS); inp_h and inn_h
* are vbat_sw-level comparator outputs and reach only sg13_hv NMOS gates. No node ties to vbat.
* Write rule (design review DR-1): a side is pulled low only while cap = 1 and only if its
* comparator output is high; with both outputs low (comparator in reset) nothing is written.
* inp_h high (cell below the trip) sets flag = 1; inn_h high clears it. rst_n = 0 clears it.
.subckt ls_down vdd vss rst_n cap inp_h inn_h flag flag_b
* flag latch: two lv inverters; PMOS long (W/L 0.15) so the write stacks win at vdd 1.08 V
XLP1 flag   flag_b vdd vdd sg13_lv_pmos w=0.3u l=2u    ; weak: overpowered by the write stack
XLN1 flag   flag_b vss vss sg13_lv_nmos w=0.3u l=0.5u  ; holds flag low
XLP2 flag_b flag   vdd vdd sg13_lv_pmos w=0.3u l=2u    ; as XLP1
XLN2 flag_b flag   vss vss sg13_lv_nmos w=0.3u l=0.5u  ; as XLN1: holds flag_b low
* write stacks: sg13_hv NMOS gated by the comparator output (vbat_sw level, up to 2.8 V on a
* thick-oxide gate) in series with an lv NMOS gated by cap (1.2 V)
XWS1 flag_b inp_h ws  vss sg13_hv_nmos w=2u l=0.5u   ; outp high: set (flag_b low)
XWS2 ws     cap   vss vss sg13_lv_nmos w=1u l=0.13u  ; only while cap
XWR1 flag   inn_h wr  vss sg13_hv_nmos w=2u l=0.5u   ; outn high: clear (flag low); as XWS1
XWR2 wr     cap   vss vss sg13_lv_nmos w=1u l=0.13u  ; as XWS2
* reset: rst_n = 0 pulls flag low through an lv NMOS driven by the inverted rst_n
XRIP rst_b rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum inverter for the reset
XRIN rst_b rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u ; as XRIP
XRST flag  rst_b vss vss sg13_lv_nmos w=1u l=0.13u  ; beats XLP1 like a write stack
.ends ls_down
