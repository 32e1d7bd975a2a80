* sequencer in d_cosim, built by make cosim
.subckt kosdip_seq_dig clk rst_n strobe hold s7 s6 s5 s4 s3 s2 s1 s0 flag on sel latch cap busy
a_in [clk rst_n strobe hold s7 s6 s5 s4 s3 s2 s1 s0 flag] [dclk drst dstb dhold d7 d6 d5 d4 d3 d2 d1 d0 dflag] seq_adc
a_seq [dclk drst dstb dhold d7 d6 d5 d4 d3 d2 d1 d0 dflag] [don dsel dlatch dcap dbusy] seq_core
a_out [don dsel dlatch dcap dbusy] [on_i sel_i latch_i cap_i busy_i] seq_dac

* 500 ohm of rppd stands for a standard cell's output and wire into the shifters' inverters
XRon  on_i    on    vss_l rppd w=0.5u l=1.0u
XRsel sel_i   sel   vss_l rppd w=0.5u l=1.0u
XRlat latch_i latch vss_l rppd w=0.5u l=1.0u
XRcap cap_i   cap   vss_l rppd w=0.5u l=1.0u
XRbsy busy_i  busy  vss_l rppd w=0.5u l=1.0u
Vgnd_l vss_l 0 0

* bridge delays set here, since XSPICE's default is 1 ns
.model seq_adc adc_bridge in_low={0.45*vdd} in_high={0.75*vdd} rise_delay=100p fall_delay=100p
.model seq_core d_cosim simulation="$ROOT/build/cosim/kosdip_seq_cosim.so"
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef=0.6 t_rise=1n t_fall=1n input_load=1f
.ends kosdip_seq_dig
