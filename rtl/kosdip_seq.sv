module kosdip_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       strobe,
    input  logic       hold,
    input  logic [7:0] settle,
    input  logic       flag,
    output logic       on,
    output logic       sel,
    output logic       latch,
    output logic       cap,
    output logic       busy
);
  // reset: asserted at once, released on the clock
  logic rst_meta, rst_s;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_s, rst_meta} <= 2'b00;
    else        {rst_s, rst_meta} <= {rst_meta, 1'b1};

  // pulse catcher
  // a strobe shorter than a clock still sets caught; busy holds it clear, so a strobe during a
  // sample is ignored
  logic caught;
  wire  catch_clr = busy | ~rst_s;
  always_ff @(posedge strobe or posedge catch_clr)
    if (catch_clr) caught <= 1'b0;
    else           caught <= 1'b1;

  // synchronisers
  logic [1:0] strobe_sync, hold_sync;
  always_ff @(posedge clk or negedge rst_s)
    if (!rst_s) begin
      strobe_sync <= 2'b00;
      hold_sync   <= 2'b00;
    end else begin
      strobe_sync <= {strobe_sync[0], caught};
      hold_sync   <= {hold_sync[0], hold};
    end
  wire start   = strobe_sync[1] | hold_sync[1];
  wire holding = hold_sync[1];

  // settle count, then the decision cycles
  // dec_a is the cycle in which latch rises, dec_b the next one, in which latch falls; settle 0
  // counts 256, and in hold a decision follows every second cycle
  logic [8:0] count;
  logic       settling, dec_a, dec_b;
  always_ff @(posedge clk or negedge rst_s)
    if (!rst_s) begin
      on       <= 1'b0;
      settling <= 1'b0;
      dec_a    <= 1'b0;
      dec_b    <= 1'b0;
      count    <= 9'd0;
    end else if (!on) begin
      if (start) begin
        on       <= 1'b1;
        settling <= 1'b1;
        count    <= (settle == 8'd0) ? 9'd256 : {1'b0, settle};
      end
    end else if (settling) begin
      if (count == 9'd1) begin
        settling <= 1'b0;
        dec_a    <= 1'b1;
      end else begin
        count <= count - 9'd1;
      end
    end else if (dec_a) begin
      dec_a <= 1'b0;
      dec_b <= 1'b1;
    end else if (dec_b) begin
      dec_b <= 1'b0;
      if (holding) dec_a <= 1'b1;
      else         on    <= 1'b0;
    end

  // half-cycle phase
  logic dec_half;
  always_ff @(negedge clk or negedge rst_s)
    if (!rst_s) dec_half <= 1'b0;
    else        dec_half <= dec_a;

  // hysteresis tap
  // sel takes the new flag at the rising edge that ends cap. latch is still high then, but the
  // decision has been made and written, and the tap has a whole cycle before the next hold
  // decision.
  always_ff @(posedge clk or negedge rst_s)
    if (!rst_s) sel <= 1'b0;
    else        sel <= on & flag;

  // cap lies strictly inside latch
  assign latch = dec_a | dec_half;
  assign cap   = dec_a & dec_half;
  assign busy  = on;
endmodule
