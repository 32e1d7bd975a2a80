* vbat_first: the cell rises 40 us before the 1.2 V rail, with no strobe
.include $ROOT/circuits/kosdip_afe.spice
.include $ROOT/benches/include/sequencer.spice
.option gmin=1e-15

* cell at 0, through 100 ohm, up over 1 us; vdd 40 us later, over 1 us
Vcell cell 0 pwl(0 0 1u {vbat})
Rcell cell vbat 100
Vdd vdd 0 pwl(0 0 40u 0 41u {vdd})

* clock and reset only once vdd is up; no strobe, hold low, settle = 64
Vclk clk_s 0 pulse(0 {vdd} 41.5u 5n 5n 0.495u 1u)
Rclk clk_s clk 100
Vrst rst_s 0 pwl(0 0 42.2u 0 42.205u {vdd})
Rrst rst_s rst_n 100
Vlo lo 0 0
Xseq clk rst_n lo lo lo vdd lo lo lo lo lo lo flag on sel latch cap busy kosdip_seq_dig
Xafe vbat 0 vdd rst_n on sel latch cap flag flag_b 0 0 0 0 0 kosdip_afe

.control
save v(vdd) v(vbat) v(flag) v(xafe.on_h) v(xafe.vbat_sw) i(vcell)
tran 50n 445u uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata vbat_first.dat v(vdd) v(vbat) v(flag) v(xafe.on_h) v(xafe.vbat_sw) i(vcell)
.endc
.end
