* comparator: the comparator alone, pbias from a 200 nA bench current into a unit PMOS diode,
* inn at 0.50 V, inp ramped from 4 mV below to 4 mV above it and back, one decision every 2 us
* each input through its source's resistance in the whole circuit, so that kickback acts as
* there: tap A's Thevenin resistance (0.31 x 0.69 of the 3.37 Mohm string) and vref's R4
Vsw vbat_sw 0 {vbat}
Von on_h 0 {vbat}
Voff on_hb 0 0
Vinn inn_s 0 0.5
Rinn inn_s inn 1.9meg
* 0.1 mV a decision; the first latch edge comes at 1 us and the last at 319 us
Rinp inp_s inp 720k
Vinp inp_s 0 pwl(0 0.496 1u 0.496 161u 0.504 321u 0.496 340u 0.496)
* latch_h as the sequencer gives it in hold mode: 1.5 us high every 2 us, 100 ns edges
Vlat latch_h 0 pulse(0 {vbat} 0.95u 100n 100n 1.4u 2u)
* the diode sits on a rail of its own, so vbat_sw carries the comparator's current alone
Vbias vbias 0 {vbat}
Ipb pbias 0 200n
Xdiode pbias pbias vbias vbias sg13_hv_pmos w=4u l=8u
Xcmp vbat_sw 0 on_h on_hb pbias inp inn latch_h outp outn comparator
Cp outp 0 20f
Cn outn 0 20f
.control
save v(inp_s) v(inn_s) v(latch_h) v(outp) v(outn) i(vsw)
tran 20n 320u
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata comparator.dat v(inp_s) v(inn_s) v(latch_h) v(outp) v(outn) i(vsw)
.endc
.end
