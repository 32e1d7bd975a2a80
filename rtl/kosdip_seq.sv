// kosdip_seq: sample sequencer of the kosdip battery discharge monitor (1.2 V, clk 1 MHz).
//
// A strobe (any length, any phase) wakes the monitor: `on` rises two clock edges later, the
// front end settles for `settle` cycles (0 counts 256), the comparator is latched and the
// decision is copied into the 1.2 V output latch, then everything powers down.
// Cycle table for settle = 64, counted in clock edges from the strobe (architecture,
// "A sample, cycle by cycle"; design review DR-1):
//   0 to 2       strobe caught (pulse catcher) and synchronised; on rises, sel = flag
//   2 to 66      settle count
//   66.0         latch rises (posedge)
//   66.5 to 67.0 cap, strictly inside latch (negedge to posedge)
//   67.5         latch falls (negedge): comparator outputs reset to 0, which writes nothing
//   68           on and busy fall
// hold (synchronised like strobe; design review DR-2) keeps the monitor on: the settle count
// runs first, then one decision every second cycle, each updating the flag; when hold falls
// the pending latch/cap pair completes and the monitor powers down.
// Strobes during busy are ignored (the catcher is held clear by busy). rst_n is asserted
// asynchronously and released synchronously (design review DR-10).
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
  // Reset: asynchronous assertion, synchronous release.
  logic rst_meta, rst_s;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_s, rst_meta} <= 2'b00;
    else        {rst_s, rst_meta} <= {rst_meta, 1'b1};

  // Pulse catcher: a strobe shorter than a clock sets `caught`; busy holds it clear, so a
  // strobe during a sample is ignored.
  logic caught;
  wire  catch_clr = busy | ~rst_s;
  always_ff @(posedge strobe or posedge catch_clr)
    if (catch_clr) caught <= 1'b0;
    else           caught <= 1'b1;

  // Two-flop synchronisers for the caught strobe and for hold.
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

  // Settle counter and the two decision phases: dec_a is the cycle in which latch rises,
  // dec_b the cycle after it, in which cap has ended and latch falls.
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
      if (holding) dec_a <= 1'b1;   // next hold decision, two cycles after the last
      else         on    <= 1'b0;   // the pending pair has completed: power down
    end

  // Half-cycle phase: dec_a seen at the falling edge, high from 66.5 to 67.5.
  logic dec_half;
  always_ff @(negedge clk or negedge rst_s)
    if (!rst_s) dec_half <= 1'b0;
    else        dec_half <= dec_a;

  // sel follows the stored flag while on, registered so that it moves only at a rising edge,
  // after latch has fallen (the hysteresis tap never changes under a deciding latch).
  always_ff @(posedge clk or negedge rst_s)
    if (!rst_s) sel <= 1'b0;
    else        sel <= on & flag;

  assign latch = dec_a | dec_half;   // 66.0 to 67.5
  assign cap   = dec_a & dec_half;   // 66.5 to 67.0, strictly inside latch
  assign busy  = on;
endmodule
