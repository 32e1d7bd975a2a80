* one cold sample: strobe at 10.3 us, chip reset released at 1.2 us, settle from s7..s0
* the run starts with every node at 0 V (tran uic) and both supplies rising over the first
* microsecond, so the monitor powers on and sits off until the strobe
.param s7=0 s6=1 s5=0 s4=0 s3=0 s2=0 s1=0 s0=0
Vdd vdd 0 pwl(0 0 1u {vdd})
Vcell cell 0 pwl(0 0 1u {vbat})
Rcell cell vbat 100
Vclk clk_s 0 pulse(0 {vdd} 0.5u 5n 5n 0.495u 1u)
Rclk clk_s clk 100
Vstb stb_s 0 pwl(0 0 10.3u 0 10.305u {vdd} 10.505u {vdd} 10.51u 0)
Rstb stb_s strobe 100
Vrst rst_s 0 pwl(0 0 1.2u 0 1.205u {vdd})
Rrst rst_s rst_n 100
Vlo lo 0 0
Vs7 n7 0 {s7*vdd}
Vs6 n6 0 {s6*vdd}
Vs5 n5 0 {s5*vdd}
Vs4 n4 0 {s4*vdd}
Vs3 n3 0 {s3*vdd}
Vs2 n2 0 {s2*vdd}
Vs1 n1 0 {s1*vdd}
Vs0 n0 0 {s0*vdd}
Xseq clk rst_n strobe lo n7 n6 n5 n4 n3 n2 n1 n0 flag on sel latch cap busy kosdip_seq_dig
Xafe vbat 0 vdd rst_n on sel latch cap flag flag_b 0 0 0 0 0 kosdip_afe
