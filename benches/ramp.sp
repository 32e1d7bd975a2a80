* ramp: six cold samples on a cell rising through both thresholds and back
.include $ROOT/circuits/kosdip_afe.spice
.include $ROOT/benches/include/sequencer.spice
* the sequencer's XSPICE parts lower every device's truncation tolerance to 1; xtrtol 7 gives the
* analog devices ngspice's default back, about 30% fewer time points (doc/notes/sim-xtrtol.md)
.options xtrtol=7
.param tp=100u
* power-on from every node at 0 V
Vdd vdd 0 pwl(0 0 1u {vdd})
* the cell, held from 10 us before each strobe to 80 us after
Vcell cell 0 pwl(0 0 1u 1.45 90u 1.45 100u 1.65 190u 1.65 200u 2.2 290u 2.2 300u 2.8 390u 2.8
+ 400u 1.65 490u 1.65 500u 1.45 600u 1.45)
Rcell cell vbat 100
* clock, strobes and reset through 100 ohm
Vclk clk_s 0 pulse(0 {vdd} 0.5u 5n 5n 0.495u 1u)
Rclk clk_s clk 100
Vstb stb_s 0 pulse(0 {vdd} 10.3u 5n 5n 0.2u {tp})
Rstb stb_s strobe 100
Vrst rst_s 0 pwl(0 0 1.2u 0 1.205u {vdd})
Rrst rst_s rst_n 100
* settle 64, hold low
Vlo lo 0 0
Xseq clk rst_n strobe lo lo vdd lo lo lo lo lo lo flag on sel latch cap busy kosdip_seq_dig
Xafe vbat 0 vdd rst_n on sel latch cap flag flag_b 0 0 0 0 0 kosdip_afe
.control
save v(vdd) v(cell) v(flag) v(cap) v(on) v(xafe.latch_h) v(xafe.vbat_sw)
* a 250 ns largest step: 43% fewer points than 20 ns, cap to latch_h 1.5 ns shorter at tt
tran 250n 600u uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ramp.dat v(vdd) v(cell) v(flag) v(cap) v(on) v(xafe.latch_h) v(xafe.vbat_sw)
.endc
.end
