* hold_search.spice: the hold-mode trip search shared by the trip and decide benches (design
* review DR-9): the whole circuit with the sequencer, hold raised at 2 us with the cell at
* 1.45 V (design review DR-2: the settle count runs before the first decision), then
*   coarse: the cell ramps 1.45 -> 1.90 -> 1.45 V at 5 mV/us, 10 mV a decision;
*   fine:   alterparam and reset, then 0.25 mV/us (0.5 mV a decision) from 40 mV below to 2 mV
*           above the coarse rising trip, and from 40 mV above to 2 mV below the falling one. The
*           coarse figure is the cell when the flag moved: one decision (10 mV) past the trip,
*           plus the preamplifier's lag on the coarse ramp (its differential time constant is
*           about 2 us, some 10 mV at the cell at 5 mV/us), plus its memory of the last
*           decisions; the fine window reaches 40 mV back, and benches/post.py refuses a toggle
*           that comes within the first 8 decisions of a fine ramp (the jump's memory).
* Writes hold.dat (the fine pass) for benches/post.py. The cell drives vbat through 100 ohm;
* clock, hold and strobe come through 100 ohm with 5 ns edges. Every run starts with every node
* at 0 V (uic; the flag latch at its .ic preset) and both supplies rising over the first microsecond.
* The parameters also let the decide bench run cold samples on the same circuit: hold_on = 0,
* stb_on = 1, rst_afe = 0 (the flag latch keeps its .ic preset f0) and a constant cell.
.param hold_on=1 stb_on=0 rst_afe=1 f0=0 tstb=10.52u
.param v1=1.45 t2=81u v2=1.45 t3=171u v3=1.9 t4=176u t5=180u t6=181u v6=1.9 t7=271u v7=1.45 vt=1.9
Vdd vdd 0 pwl(0 0 1u {vdd})
Vcell cell 0 pwl(0 0 1u {v1} 80u {v1} {t2} {v2} {t3} {v3} {t4} {vt} {t5} {vt} {t6} {v6} {t7} {v7})
Rcell cell vbat 100
Vclk clk_s 0 pulse(0 {vdd} 0.5u 5n 5n 0.495u 1u)
Rclk clk_s clk 100
Vhold hold_s 0 pwl(0 0 2.02u 0 2.025u {vdd*hold_on})
Rhold hold_s hold 100
Vstb stb_s 0 pwl(0 0 {tstb} 0 {tstb+5n} {vdd*stb_on} {tstb+205n} {vdd*stb_on} {tstb+210n} 0)
Rstb stb_s strobe 100
* the sequencer's reset is released at 1.2 us; the flag latch's with it in hold mode only
Vrsts rsts 0 pwl(0 0 1.2u 0 1.205u {vdd})
Rrsts rsts rst_seq 100
Vrsta rsta 0 pwl(0 {vdd*(1-rst_afe)} 1.2u {vdd*(1-rst_afe)} 1.205u {vdd})
Rrsta rsta rst_afe 100
Vlo lo 0 0
* settle = 64
Xseq clk rst_seq strobe hold lo vdd lo lo lo lo lo lo flag on sel latch cap busy kosdip_seq_dig
Xafe vbat 0 vdd rst_afe on sel latch cap flag flag_b kosdip_afe
.ic v(flag)={f0*vdd} v(flag_b)={(1-f0)*vdd}
.control
save v(vdd) v(cell) v(flag) v(cap) v(hold) v(strobe) v(on) v(xafe.latch_h) v(xafe.vbat_sw)
tran 20n 276u uic
* coarse trips: the cell when the flag clears (rising) and when it sets again (falling)
meas tran t_rc when v(flag)=0.6 fall=1
meas tran t_fc when v(flag)=0.6 rise=1 td=176u
meas tran v_rc find v(cell) at=$&t_rc
meas tran v_fc find v(cell) at=$&t_fc
let r_lo = v_rc - 0.04
let r_hi = v_rc + 0.002
let f_hi = v_fc + 0.04
let f_lo = v_fc - 0.002
alterparam t2 = 90u
alterparam v2 = $&r_lo
alterparam t3 = 258u
alterparam v3 = $&r_hi
alterparam t4 = 268u
alterparam t5 = 278u
alterparam t6 = 288u
alterparam v6 = $&f_hi
alterparam t7 = 456u
alterparam v7 = $&f_lo
reset
tran 20n 458u uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata hold.dat v(vdd) v(cell) v(flag) v(cap) v(hold) v(xafe.latch_h) v(xafe.vbat_sw)
.endc
