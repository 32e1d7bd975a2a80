// one input and one output vector, because vlnggen reorders separate ports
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
