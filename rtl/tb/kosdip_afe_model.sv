`timescale 1ns / 1ps

module kosdip_afe_model #(
    parameter real SETTLE_US = 60.0,
    parameter real FALL_V    = 1.60,
    parameter real RISE_V    = 1.68,
    parameter real SHIFT_NS  = 150.0,
    parameter real DECIDE_NS = 200.0
) (
    input  real  vbat,
    input  logic rst_n,
    input  logic on,
    input  logic sel,
    input  logic latch,
    input  logic cap,
    output logic flag,
    output logic outp,
    output logic outn
);
  // power and settling
  realtime on_since;
  always @(posedge on) on_since = $realtime;

  function automatic logic settled();
    return on && $realtime - on_since >= SETTLE_US * 1000.0;
  endfunction

  // level shifters up
  logic latch_h, sel_h;
  always @(latch) latch_h <= #(SHIFT_NS) latch;
  always @(sel)   sel_h   <= #(SHIFT_NS) sel;

  // comparator
  // a front end still settling has vref near 0, so it reads the cell as high (outn)
  logic cell_low;
  int   unsettled_decisions;
  initial begin
    outp = 1'b0;
    outn = 1'b0;
    unsettled_decisions = 0;
  end

  always @(posedge latch_h) begin
    if (settled()) cell_low = vbat < (sel_h ? RISE_V : FALL_V);
    else begin
      cell_low = 1'b0;
      unsettled_decisions++;
    end
    #(DECIDE_NS);
    if (latch_h && on) begin
      outp = cell_low;
      outn = !cell_low;
    end
  end

  always @(negedge latch_h or negedge on) begin
    outp = 1'b0;
    outn = 1'b0;
  end

  // flag latch in the logic domain
  always @(rst_n or cap or outp or outn)
    if (!rst_n)            flag = 1'b0;
    else if (cap && outp)  flag = 1'b1;
    else if (cap && outn)  flag = 1'b0;

  task automatic preset(input logic value);
    flag = value;
  endtask
endmodule
