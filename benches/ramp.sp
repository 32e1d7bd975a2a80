* ramp: the whole circuit's main function. Six cold samples on a cell that rises through both
* thresholds and falls back (1.45, 1.65, 2.20 rising, 2.80, then 1.65, 1.45 falling); the flag
* must be set by the first and toggle exactly once each way (rows function_tt, function).
* Prints toggle_errors, sets, clears, first_flag and cap_to_latch_ns (design review DR-1: from
* cap's fall to latch_h's fall, the smallest of the six samples, positive when cap ends first).
* The cell drives vbat through 100 ohm; clock and strobe come through 100 ohm with 5 ns edges.
.include $ROOT/circuits/kosdip_afe.spice
.include $ROOT/benches/include/sequencer.spice
.param tp=100u
* every node starts at 0 V (uic) and both supplies rise over the first microsecond (a power-on)
Vdd vdd 0 pwl(0 0 1u {vdd})
* the cell: each level held from 10 us before its strobe to 80 us after, moved in 10 us between
Vcell cell 0 pwl(0 0 1u 1.45 90u 1.45 100u 1.65 190u 1.65 200u 2.2 290u 2.2 300u 2.8 390u 2.8
+ 400u 1.65 490u 1.65 500u 1.45 600u 1.45)
Rcell cell vbat 100
* 1 MHz clock and strobes (200 ns) through 100 ohm; chip reset released at 1.2 us
Vclk clk_s 0 pulse(0 {vdd} 0.5u 5n 5n 0.495u 1u)
Rclk clk_s clk 100
Vstb stb_s 0 pulse(0 {vdd} 10.3u 5n 5n 0.2u {tp})
Rstb stb_s strobe 100
Vrst rst_s 0 pwl(0 0 1.2u 0 1.205u {vdd})
Rrst rst_s rst_n 100
* settle = 64 (0b01000000), hold low
Vlo lo 0 0
Xseq clk rst_n strobe lo lo vdd lo lo lo lo lo lo flag on sel latch cap busy kosdip_seq_dig
Xafe vbat 0 vdd rst_n on sel latch cap flag flag_b kosdip_afe
.control
save v(vdd) v(cell) v(flag) v(cap) v(on) v(xafe.latch_h) v(xafe.vbat_sw)
tran 20n 600u uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ramp.dat v(vdd) v(cell) v(flag) v(cap) v(on) v(xafe.latch_h) v(xafe.vbat_sw)
.endc
.end
