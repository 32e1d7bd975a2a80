// kosdip_seq_cosim: the sequencer behind one input and one output vector, for ngspice's
// d_cosim (Verilator through ngspice's vlnggen, which reorders separate ports).
// In a deck, the first node in each bracket list is the vector's highest bit:
//   a_seq [clk rst_n strobe hold s7 s6 s5 s4 s3 s2 s1 s0 flag] [on sel latch cap busy] seq
module kosdip_seq_cosim (
    input  wire [12:0] i,   // {clk, rst_n, strobe, hold, settle[7:0], flag}
    output wire [4:0]  o    // {on, sel, latch, cap, busy}
);
  kosdip_seq u_seq (
      .clk   (i[12]),
      .rst_n (i[11]),
      .strobe(i[10]),
      .hold  (i[9]),
      .settle(i[8:1]),
      .flag  (i[0]),
      .on    (o[4]),
      .sel   (o[3]),
      .latch (o[2]),
      .cap   (o[1]),
      .busy  (o[0])
  );
endmodule
