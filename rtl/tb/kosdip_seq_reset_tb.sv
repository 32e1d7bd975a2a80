`timescale 1ns / 1ps

module kosdip_seq_reset_tb;
  localparam real PERIOD = 1000.0;

  // one copy powers up with its clock stopped, the other with its clock running
  logic       clk_running = 1'b0;
  logic       clk_stopped = 1'b0;
  logic       clock_started = 1'b0;
  logic       rst_n = 1'b1;
  logic       strobe = 1'b0;
  logic       hold = 1'b0;
  logic       flag = 1'b0;
  logic [7:0] settle = 8'd4;
  logic [4:0] outputs_running, outputs_stopped;

  kosdip_seq running (
      .clk   (clk_running),
      .rst_n (rst_n),
      .strobe(strobe),
      .hold  (hold),
      .settle(settle),
      .flag  (flag),
      .on    (outputs_running[4]),
      .sel   (outputs_running[3]),
      .latch (outputs_running[2]),
      .cap   (outputs_running[1]),
      .busy  (outputs_running[0])
  );

  kosdip_seq stopped (
      .clk   (clk_stopped),
      .rst_n (rst_n),
      .strobe(strobe),
      .hold  (hold),
      .settle(settle),
      .flag  (flag),
      .on    (outputs_stopped[4]),
      .sel   (outputs_stopped[3]),
      .latch (outputs_stopped[2]),
      .cap   (outputs_stopped[1]),
      .busy  (outputs_stopped[0])
  );

  always #(PERIOD / 2) begin
    clk_running = ~clk_running;
    if (clock_started) clk_stopped = clk_running;
  end

  // unknown output bits, counted one at a time (Icarus 13 misreads $isunknown of a concatenation)
  int unknown_outputs = 0;
  int checks = 0;

  task automatic check(input string where);
    logic [9:0] bits = {outputs_running, outputs_stopped};
    int         unknown = 0;
    foreach (bits[i]) if (bits[i] === 1'bx || bits[i] === 1'bz) unknown++;
    checks++;
    if (unknown > 0 && unknown_outputs < 20)
      $display("unknown at %0.3f us (%s): running %b, stopped %b", $realtime / 1000.0, where,
               outputs_running, outputs_stopped);
    unknown_outputs += unknown;
  endtask

  task automatic check_cycles(input string where, input int count);
    repeat (count) begin
      @(clk_running);
      #1.0;
      check(where);
    end
  endtask

  initial begin
    #(50000.0 * PERIOD);
    $fatal(1, "watchdog: the reset test did not finish");
  end

  initial begin
    // power-up: inputs driven, reset not yet asserted
    #(3.2 * PERIOD);

    // asserted with one clock stopped
    rst_n = 1'b0;
    #1.0;
    check("assertion");
    check_cycles("in reset", 8);
    clock_started = 1'b1;
    check_cycles("in reset, both clocks", 8);

    // released between edges, then a sample with hold and the flag moving
    #370.0;
    rst_n = 1'b1;
    check_cycles("after release", 12);
    strobe = 1'b1;
    #200.0;
    strobe = 1'b0;
    check_cycles("strobed sample", 24);
    flag = 1'b1;
    hold = 1'b1;
    check_cycles("hold", 30);
    hold = 1'b0;
    flag = 1'b0;
    settle = 8'd0;
    check_cycles("after hold", 20);

    // asserted mid-sample, released on a rising edge
    strobe = 1'b1;
    #50.0;
    strobe = 1'b0;
    check_cycles("second sample", 40);
    rst_n = 1'b0;
    #1.0;
    check("mid-sample assertion");
    check_cycles("in reset", 4);
    @(posedge clk_running);
    rst_n = 1'b1;
    #1.0;
    check("release on an edge");
    check_cycles("after release", 12);
    settle = 8'd1;
    strobe = 1'b1;
    #1.0;
    strobe = 1'b0;
    check_cycles("short sample", 20);

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end
endmodule
