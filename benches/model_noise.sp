* model: comparator input noise from .noise, with the monitor on and the latch low
.include @HEADER@
.include @NETLIST@
@AFE@

* the sequencer's output resistors in the trip bench's order, so the draws stay, driven by dc
* levels in place of the d_cosim sequencer: on, sel 0, latch 0, cap 0
.subckt kosdip_seq_dc clk rst_n strobe hold s7 s6 s5 s4 s3 s2 s1 s0 flag on sel latch cap busy
XRon  on_i    on    vss_l rppd w=0.5u l=1.0u
XRsel sel_i   sel   vss_l rppd w=0.5u l=1.0u
XRlat latch_i latch vss_l rppd w=0.5u l=1.0u
XRcap cap_i   cap   vss_l rppd w=0.5u l=1.0u
XRbsy busy_i  busy  vss_l rppd w=0.5u l=1.0u
Vgnd_l vss_l 0 0
Von  on_i    0 {vdd}
Vsel sel_i   0 0
Vlat latch_i 0 0
Vcap cap_i   0 0
Vbsy busy_i  0 {vdd}
.ends kosdip_seq_dc

* the trip bench's elements at dc, the cell at the model's operating point
Vdd vdd 0 {vdd}
Vcell cell 0 @VBAT@ ac 1
Rcell cell vbat 100
Vclk clk_s 0 0
Rclk clk_s clk 100
Vhold hold_s 0 {vdd}
Rhold hold_s hold 100
Vstb stb_s 0 0
Rstb stb_s strobe 100
Vscale scale 0 1
Vrsts rsts 0 {vdd}
Rrsts rsts rst_seq 100
Vrsta rsta 0 {vdd}
Rrsta rsta rst_afe 100
Vlo lo 0 0
Xseq clk rst_seq strobe hold lo vdd lo lo lo lo lo lo flag on sel latch cap busy kosdip_seq_dc
Xafe vbat 0 vdd rst_afe on sel latch cap flag flag_b 0 0 0 0 0 kosdip_afe_model
.nodeset v(flag)=0 v(flag_b)={vdd}
@NODESET@

* KLU gives wrong .noise results
* the operating point starts from the transient's node voltages; model/bench.py tries a few
* solver settings in turn, because the bandgap's matrix is nearly singular at dc (ncz) and the
* default settings can land in another state of its loop
.options sparse @OPTIONS@

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let vref_op = v(xafe.vref)
let vtap_op = v(xafe.vtap)
let pbias_op = v(xafe.pbias)
let rail_op = v(xafe.vbat_sw)
let on_op = v(xafe.on_h)
let sel_op = v(xafe.sel_h)
let latch_op = v(xafe.latch_h)
echo "noise: op vref= $&vref_op vtap= $&vtap_op pbias= $&pbias_op vbat_sw= $&rail_op on_h= $&on_op sel_h= $&sel_op latch_h= $&latch_op"

* preamplifier output, input referred to the offset search source at the comparator's input
noise v(xafe.xcmp.ap, xafe.xcmp.an) v.xafe.vsearch dec 10 1 1g
setplot noise1
wrdata noise_preamp.dat onoise_spectrum inoise_spectrum

* divider tap alone, to show that rhigh is noisy
noise v(xafe.vtap) vcell dec 10 1 1g
setplot noise3
wrdata noise_tap.dat onoise_spectrum

* bandgap output alone
noise v(xafe.vref) vcell dec 10 1 1g
setplot noise5
wrdata noise_vref.dat onoise_spectrum
echo "noise: done"
.endc
.end
