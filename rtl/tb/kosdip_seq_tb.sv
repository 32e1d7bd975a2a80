`timescale 1ns / 1ps

module kosdip_seq_tb;
  localparam real PERIOD    = 1000.0;
  localparam real SETTLE_US = 60.0;
  localparam real SHIFT_NS  = 150.0;
  localparam int  FALL_MV   = 1600;
  localparam int  RISE_MV   = 1680;
  localparam real EPS       = 0.5;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       flag_rst_n = 1'b1;
  logic       strobe = 1'b0;
  logic       hold = 1'b0;
  logic [7:0] settle = 8'd64;
  real        vbat = 2.0;
  logic       on, sel, latch, cap, busy, flag, outp, outn;

  kosdip_seq dut (
      .clk   (clk),
      .rst_n (rst_n),
      .strobe(strobe),
      .hold  (hold),
      .settle(settle),
      .flag  (flag),
      .on    (on),
      .sel   (sel),
      .latch (latch),
      .cap   (cap),
      .busy  (busy)
  );

  kosdip_afe_model #(
      .SETTLE_US(SETTLE_US),
      .FALL_V   (FALL_MV / 1000.0),
      .RISE_V   (RISE_MV / 1000.0),
      .SHIFT_NS (SHIFT_NS)
  ) afe (
      .vbat (vbat),
      .rst_n(flag_rst_n),
      .on   (on),
      .sel  (sel),
      .latch(latch),
      .cap  (cap),
      .flag (flag),
      .outp (outp),
      .outn (outn)
  );

  // rising edges at 0.5 us + k us
  always #(PERIOD / 2) clk = ~clk;

  // failure bookkeeping
  int    failures = 0;
  int    cases = 0;
  int    case_failures;
  string case_name = "";
  string failed_cases[$];
  string check_names[$];
  int    check_counts[$];

  task automatic fail(input string check, input string detail);
    int found = -1;
    failures++;
    case_failures++;
    foreach (check_names[i]) if (check_names[i] == check) found = i;
    if (found < 0) begin
      check_names.push_back(check);
      check_counts.push_back(1);
    end else check_counts[found]++;
    if (case_failures <= 4)
      $display("FAIL %s: %s at %0.3f us: %s", case_name, check, $realtime / 1000.0, detail);
  endtask

  function automatic bit near(input realtime a, input realtime b);
    return (a - b) < EPS && (b - a) < EPS;
  endfunction

  function automatic real cycles(input realtime span);
    return span / PERIOD;
  endfunction

  // Icarus 13 answers $isunknown of a concatenation with 1 even when every bit is known, so the
  // bits are counted one at a time
  function automatic int unknown_bits(input logic [5:0] bits);
    int count = 0;
    foreach (bits[i]) if (bits[i] === 1'bx || bits[i] === 1'bz) count++;
    return count;
  endfunction

  function automatic int settle_cycles();
    return (settle == 8'd0) ? 256 : int'(settle);
  endfunction

  // monitors
  bit      checking = 1'b0;
  bit      presetting = 1'b0;
  realtime on_rise = -1.0e9, on_fall = -1.0e9, latch_rise = -1.0e9, latch_fall = -1.0e9;
  realtime cap_rise = -1.0e9, cap_fall = -1.0e9, busy_fall = -1.0e9, first_latch = -1.0e9;
  realtime hold_rise = -1.0e9, hold_fall = -1.0e9, strobe_rise = -1.0e9;
  int      samples, decisions, sample_decisions, latch_caps, flag_sets, flag_clears;
  realtime power_down_limit;
  bit      expect_valid;
  logic    expect_flag;

  // edge times, taken in the time step of the edge (the checks run 1 ps later)
  always @(posedge strobe) strobe_rise = $realtime;
  always @(posedge hold) hold_rise = $realtime;
  always @(negedge hold) hold_fall = $realtime;
  always @(negedge busy) busy_fall = $realtime;
  always @(posedge on) on_rise = $realtime;
  always @(negedge on) on_fall = $realtime;
  always @(posedge latch) begin
    latch_rise = $realtime;
    latch_caps = 0;
  end
  always @(negedge latch) latch_fall = $realtime;
  always @(posedge cap) begin
    cap_rise = $realtime;
    latch_caps++;
  end
  always @(negedge cap) cap_fall = $realtime;

  always @(posedge on) begin
    #0.001;
    if (checking && rst_n) begin
      samples++;
      sample_decisions = 0;
    end
  end

  always @(negedge on) begin
    #0.001;
    if (checking && rst_n) begin
      if (latch) fail("power_down_under_latch", "on fell while latch was high");
      if (sample_decisions == 0) fail("sample_without_decision", "on fell before any decision");
      else if (!near(on_fall - latch_rise, 2.0 * PERIOD))
        fail("power_down_time", $sformatf("on fell %0.3f cycles after the last latch rise",
                                          cycles(on_fall - latch_rise)));
      if (hold && hold_rise <= on_fall - 2.0 * PERIOD - EPS)
        fail("dropped_under_hold", "on fell with hold high for more than two cycles");
      if (!hold && hold_fall > on_rise) begin
        power_down_limit = hold_fall + 4.0 * PERIOD;
        if (first_latch + 2.0 * PERIOD > power_down_limit)
          power_down_limit = first_latch + 2.0 * PERIOD;
        if (on_fall > power_down_limit + EPS)
          fail("late_power_down", $sformatf("on fell %0.3f us after hold fell",
                                            (on_fall - hold_fall) / 1000.0));
      end
    end
  end

  always @(posedge latch) begin
    #0.001;
    if (checking && rst_n) begin
      decisions++;
      sample_decisions++;
      if (!on) fail("latch_without_on", "latch rose while on was low");
      if (sample_decisions == 1) begin
        first_latch = latch_rise;
        if (!near(latch_rise - on_rise, settle_cycles() * PERIOD))
          fail("settle_count", $sformatf("first decision %0.3f cycles after on, settle count %0d",
                                         cycles(latch_rise - on_rise), settle_cycles()));
      end else if (!near(latch_rise - first_latch, 2.0 * PERIOD * (sample_decisions - 1)))
        fail("hold_cadence", $sformatf("decision %0d at %0.3f cycles after the first",
                                       sample_decisions, cycles(latch_rise - first_latch)));
      if (sel !== flag) fail("sel_not_flag", $sformatf("sel %b, flag %b", sel, flag));

      // expected decision, from the stored flag rather than sel
      expect_valid = latch_rise + SHIFT_NS - on_rise >= SETTLE_US * 1000.0;
      expect_flag = flag ? (vbat * 1000.0 < RISE_MV) : (vbat * 1000.0 < FALL_MV);
      if (!expect_valid && settle_cycles() * PERIOD + SHIFT_NS >= SETTLE_US * 1000.0)
        fail("cold_decision", "decision before the front end settled");
    end
  end

  always @(negedge latch) begin
    #0.001;
    if (checking && rst_n) begin
      if (cap) fail("cap_outside_latch", "latch fell while cap was high");
      else if (!(cap_fall < latch_fall - EPS && cap_fall > latch_rise + EPS))
        fail("cap_outside_latch", "cap did not fall strictly inside latch");
      if (latch_caps != 1) fail("cap_count", $sformatf("%0d cap pulses in one latch", latch_caps));
    end
  end

  always @(posedge cap) begin
    #0.001;
    if (checking && rst_n && !(latch === 1'b1 && latch_rise < cap_rise - EPS))
      fail("cap_outside_latch", "cap rose outside latch or with it");
  end

  always @(negedge cap) begin
    #0.001;
    if (checking && rst_n) begin
      if (latch !== 1'b1) fail("cap_outside_latch", "cap fell with latch or after it");
      if (expect_valid && flag !== expect_flag)
        fail("wrong_flag", $sformatf("flag %b after the decision, expected %b at %0.3f V",
                                     flag, expect_flag, vbat));
    end
  end

  // sel holds from latch's rise until cap has fallen, while the decision is made and written;
  // a move on the edge at which cap falls counts as after it, since cap is read 1 ps later
  always @(sel) begin
    #0.001;
    if (checking && rst_n && (cap !== 1'b0 || (latch === 1'b1 && cap_fall < latch_rise)))
      fail("sel_in_decision", $sformatf("sel moved to %b between latch's rise and cap's fall", sel));
  end

  always @(flag) begin
    #0.001;
    if (checking && flag_rst_n && !presetting) begin
      if (cap !== 1'b1) fail("flag_outside_cap", $sformatf("flag moved to %b with cap low", flag));
      if (flag === 1'b1) flag_sets++;
      if (flag === 1'b0) flag_clears++;
    end
  end

  // every clock edge: known outputs, busy with on, everything low in reset
  always @(clk) begin
    #0.001;
    if (checking) begin
      if (unknown_bits({on, sel, latch, cap, busy, flag}) > 0)
        fail("unknown_output", $sformatf("on sel latch cap busy flag = %b%b%b%b%b%b",
                                         on, sel, latch, cap, busy, flag));
      else if (busy !== on) fail("busy_not_on", "busy differs from on");
      if (!rst_n && {on, sel, latch, cap, busy} !== 5'b0)
        fail("reset_outputs", "an output is high while rst_n is low");
    end
  end

  always @(negedge rst_n) begin
    #0.001;
    if (checking && {on, sel, latch, cap, busy} !== 5'b0)
      fail("reset_outputs", "an output stayed high after rst_n fell");
  end

  // stimulus helpers
  realtime origin;

  task automatic reach(input realtime offset);
    if (origin + offset > $realtime) #(origin + offset - $realtime);
  endtask

  task automatic pulse_strobe(input realtime width);
    strobe = 1'b1;
    #(width);
    strobe = 1'b0;
  endtask

  task automatic set_cell(input int millivolts);
    vbat = millivolts / 1000.0;
  endtask

  task automatic preset_flag(input logic value);
    presetting = 1'b1;
    afe.preset(value);
    #0.002;
    presetting = 1'b0;
  endtask

  // both resets released between clock edges, origin 300 ns after a rising edge
  task automatic start_case(input string name, input int settle_count, input int millivolts,
                            input logic flag_value);
    case_name = name;
    case_failures = 0;
    cases++;
    strobe = 1'b0;
    hold = 1'b0;
    rst_n = 1'b0;
    flag_rst_n = 1'b0;
    settle = settle_count[7:0];
    set_cell(millivolts);
    #(3.0 * PERIOD + 370.0);
    rst_n = 1'b1;
    flag_rst_n = 1'b1;
    #(4.0 * PERIOD);
    preset_flag(flag_value);
    samples = 0;
    decisions = 0;
    flag_sets = 0;
    flag_clears = 0;
    @(posedge clk);
    #300.0;
    origin = $realtime;
  endtask

  task automatic end_case();
    if (case_failures > 0) failed_cases.push_back($sformatf("%s (%0d)", case_name, case_failures));
  endtask

  task automatic expect_samples(input int expected);
    if (samples != expected)
      fail("sample_count", $sformatf("%0d samples, expected %0d", samples, expected));
  endtask

  task automatic expect_flag_now(input logic expected);
    if (flag !== expected) fail("final_flag", $sformatf("flag %b, expected %b", flag, expected));
  endtask

  task automatic expect_decisions(input int expected);
    if (decisions != expected)
      fail("decision_count", $sformatf("%0d decisions, expected %0d", decisions, expected));
  endtask

  // one strobed sample: the flag before, the cell, and the flag after
  task automatic strobed_sample(input string name, input int settle_count, input int millivolts,
                                input logic flag_before, input logic flag_after);
    start_case(name, settle_count, millivolts, flag_before);
    pulse_strobe(200.0);
    reach((((settle_count == 0) ? 256 : settle_count) + 12) * PERIOD);
    expect_samples(1);
    expect_decisions(1);
    expect_flag_now(flag_after);
    end_case();
  endtask

  // a missing edge fails at the timeout, and the case goes on
  typedef enum {LATCH_RISE, CAP_RISE, CAP_FALL, LATCH_FALL, ON_FALL} edge_kind;

  task automatic wait_for(input edge_kind kind, input realtime timeout);
    bit seen = 1'b0;
    fork
      begin
        case (kind)
          LATCH_RISE: @(posedge latch);
          CAP_RISE:   @(posedge cap);
          CAP_FALL:   @(negedge cap);
          LATCH_FALL: @(negedge latch);
          ON_FALL:    @(negedge on);
        endcase
        seen = 1'b1;
      end
      #(timeout);
    join_any
    disable fork;
    if (!seen)
      fail("missing_edge", $sformatf("no %s within %0.1f us", kind.name(), timeout / 1000.0));
  endtask

  // hold phases of a strobed sample at settle 64: before on, in the settle count, in the first
  // latch cycle, in its cap half, after it
  localparam int PHASES = 5;

  function automatic string phase_name(input int phase);
    case (phase)
      0:       return "before_on";
      1:       return "settle";
      2:       return "latch";
      3:       return "cap";
      4:       return "after";
      default: return "late";
    endcase
  endfunction

  task automatic reach_phase(input int phase, input realtime raised_at);
    case (phase)
      0: reach(1000.0);
      1: reach(30000.0);
      2: begin
        wait_for(LATCH_RISE, 80.0 * PERIOD);
        #200.0;
      end
      3: begin
        wait_for(CAP_RISE, 80.0 * PERIOD);
        #200.0;
      end
      4: reach(76000.0);
      default: #(raised_at + 80.0 * PERIOD - $realtime);
    endcase
  endtask

  // a hold raised in the first latch cycle or its cap half either keeps the sample on or starts
  // the next one from cold, depending on the synchroniser's latency, so both counts pass
  task automatic hold_case(input int raise, input int drop);
    realtime raised_at;
    int      fewest = (raise == 4) ? 2 : 1;
    int      most = (raise >= 2) ? 2 : 1;
    start_case($sformatf("hold_up_%s_down_%s", phase_name(raise), phase_name(drop)), 64, 1750,
               1'b0);
    pulse_strobe(200.0);
    reach_phase(raise, 0.0);
    hold = 1'b1;
    raised_at = $realtime;
    if (drop == raise) #1500.0;
    else reach_phase(drop, raised_at);
    hold = 1'b0;
    #(80.0 * PERIOD);
    if (samples < fewest || samples > most)
      fail("sample_count", $sformatf("%0d samples, expected %0d to %0d", samples, fewest, most));
    expect_flag_now(1'b0);
    end_case();
  endtask

  task automatic reset_case(input int phase, input bit release_on_edge);
    int samples_before;
    start_case({"reset_in_", phase_name(phase), release_on_edge ? "_released_on_edge" : ""}, 64,
               1550, 1'b0);
    pulse_strobe(200.0);
    reach_phase(phase, 0.0);
    rst_n = 1'b0;
    flag_rst_n = 1'b0;
    #1.0;
    samples_before = samples;
    expect_flag_now(1'b0);
    #(2.0 * PERIOD + 130.0);
    if (release_on_edge) @(posedge clk);
    rst_n = 1'b1;
    flag_rst_n = 1'b1;
    #(20.0 * PERIOD);
    if (samples != samples_before)
      fail("restart_after_reset", "a sample started without a strobe");
    if (on) fail("restart_after_reset", "on is high after reset without a strobe");
    pulse_strobe(200.0);
    #(80.0 * PERIOD);
    if (samples != samples_before + 1) fail("sample_count", "no sample from a strobe after reset");
    expect_flag_now(1'b1);
    end_case();
  endtask

  initial begin
    #(50000.0 * PERIOD);
    $fatal(1, "watchdog: the bench did not finish");
  end

  realtime after_edge, first_edge;

  initial begin
    rst_n = 1'b0;
    flag_rst_n = 1'b0;
    #(2.0 * PERIOD);
    checking = 1'b1;

    // nothing happens without a strobe or hold
    start_case("idle", 64, 1550, 1'b0);
    #(300.0 * PERIOD);
    expect_samples(0);
    expect_decisions(0);
    end_case();

    // settle counts and both thresholds
    strobed_sample("settle_64_set", 64, 1550, 1'b0, 1'b1);
    strobed_sample("settle_64_keep_low", 64, 1640, 1'b0, 1'b0);
    strobed_sample("settle_64_keep_high", 64, 1640, 1'b1, 1'b1);
    strobed_sample("settle_64_clear", 64, 1700, 1'b1, 1'b0);
    strobed_sample("settle_0_set", 0, 1550, 1'b0, 1'b1);
    strobed_sample("settle_255_set", 255, 1550, 1'b0, 1'b1);
    strobed_sample("settle_255_keep_high", 255, 1640, 1'b1, 1'b1);

    // a count too short for the front end still decides after exactly that count
    start_case("settle_1", 1, 1550, 1'b0);
    pulse_strobe(200.0);
    reach(20.0 * PERIOD);
    expect_samples(1);
    expect_decisions(1);
    if (afe.unsettled_decisions == 0) fail("settle_1_model", "the model saw no cold decision");
    end_case();

    // strobe to flag and to power-down at settle 64, at three strobe phases
    for (int phase = 0; phase < 3; phase++) begin
      after_edge = (phase == 0) ? 20.0 : (phase == 1) ? 500.0 : 980.0;
      start_case($sformatf("timing_strobe_%0dns_after_edge", int'(after_edge)), 64, 1640, 1'b0);
      #(after_edge - 300.0 + ((after_edge < 300.0) ? PERIOD : 0.0));
      origin = $realtime;
      pulse_strobe(200.0);
      reach(80.0 * PERIOD);
      expect_samples(1);
      if (cap_fall - origin > 68000.0 + EPS)
        fail("flag_by_68us", $sformatf("cap fell %0.3f us after the strobe",
                                       (cap_fall - origin) / 1000.0));
      first_edge = $ceil((origin - PERIOD / 2.0) / PERIOD) * PERIOD + PERIOD / 2.0;
      if (!near(on_fall - first_edge, 68.0 * PERIOD))
        fail("on_off_at_cycle_68", $sformatf("on fell %0.3f cycles after the strobe's first edge",
                                             cycles(on_fall - first_edge)));
      if (!near(busy_fall - first_edge, 68.0 * PERIOD))
        fail("busy_off_at_cycle_68", $sformatf("busy fell %0.3f cycles after the strobe's first edge",
                                               cycles(busy_fall - first_edge)));
      end_case();
    end

    // short, long and repeated strobes
    start_case("strobe_1ns", 64, 1550, 1'b0);
    pulse_strobe(1.0);
    reach(80.0 * PERIOD);
    expect_samples(1);
    expect_flag_now(1'b1);
    end_case();

    start_case("strobe_50ns", 64, 1550, 1'b0);
    pulse_strobe(50.0);
    reach(80.0 * PERIOD);
    expect_samples(1);
    expect_flag_now(1'b1);
    end_case();

    start_case("strobe_held_100us", 64, 1550, 1'b0);
    pulse_strobe(100.0 * PERIOD);
    reach(180.0 * PERIOD);
    expect_samples(1);
    expect_flag_now(1'b1);
    end_case();

    start_case("strobes_repeated_before_on", 64, 1640, 1'b0);
    pulse_strobe(50.0);
    reach(400.0);
    pulse_strobe(50.0);
    reach(1300.0);
    pulse_strobe(50.0);
    reach(2000.0);
    pulse_strobe(50.0);
    reach(80.0 * PERIOD);
    expect_samples(1);
    expect_decisions(1);
    end_case();

    start_case("strobes_during_busy", 64, 1640, 1'b0);
    pulse_strobe(200.0);
    reach(3000.0);
    pulse_strobe(50.0);
    reach(30000.0);
    pulse_strobe(1.0);
    wait_for(LATCH_RISE, 80.0 * PERIOD);
    #200.0;
    pulse_strobe(50.0);
    wait_for(CAP_RISE, 2.0 * PERIOD);
    #200.0;
    pulse_strobe(50.0);
    wait_for(LATCH_FALL, 2.0 * PERIOD);
    #200.0;
    pulse_strobe(200.0);
    reach(80.0 * PERIOD);
    expect_samples(1);
    expect_decisions(1);
    end_case();

    start_case("strobe_after_busy", 64, 1640, 1'b0);
    pulse_strobe(200.0);
    wait_for(ON_FALL, 80.0 * PERIOD);
    #100.0;
    pulse_strobe(50.0);
    reach(150.0 * PERIOD);
    expect_samples(2);
    expect_decisions(2);
    end_case();

    // hold raised and dropped at each phase
    for (int raise = 0; raise < PHASES; raise++)
      for (int drop = (raise < 2) ? raise : raise + 1; drop <= PHASES; drop++)
        hold_case(raise, drop);

    // hold alone, raised while off
    start_case("hold_only", 64, 1750, 1'b0);
    hold = 1'b1;
    reach(100.0 * PERIOD);
    hold = 1'b0;
    reach(120.0 * PERIOD);
    expect_samples(1);
    if (decisions < 17 || decisions > 19)
      fail("decision_count", $sformatf("%0d decisions in 100 us of hold", decisions));
    end_case();

    start_case("hold_only_short", 64, 1750, 1'b0);
    hold = 1'b1;
    reach(3.0 * PERIOD);
    hold = 1'b0;
    reach(80.0 * PERIOD);
    expect_samples(1);
    expect_decisions(1);
    end_case();

    // held on, the cell down through the falling trip and up through the rising one
    start_case("hold_ramp", 64, 1702, 1'b0);
    hold = 1'b1;
    reach(68.0 * PERIOD + 400.0);
    for (int step = 0; step < 60; step++) begin
      set_cell((step < 28) ? 1702 - 5 * step : 1567 + 5 * (step - 27));
      #(2.0 * PERIOD);
    end
    hold = 1'b0;
    #(10.0 * PERIOD);
    expect_samples(1);
    expect_flag_now(1'b0);
    if (flag_sets != 1 || flag_clears != 1)
      fail("hold_ramp_toggles", $sformatf("%0d sets and %0d clears", flag_sets, flag_clears));
    end_case();

    // rst_n mid-sample, released between edges and on an edge
    reset_case(1, 1'b0);
    reset_case(2, 1'b0);
    reset_case(3, 1'b0);
    reset_case(3, 1'b1);

    start_case("strobe_during_reset", 64, 1550, 1'b0);
    rst_n = 1'b0;
    #(2.0 * PERIOD);
    pulse_strobe(200.0);
    #(PERIOD);
    rst_n = 1'b1;
    reach(100.0 * PERIOD);
    expect_samples(0);
    end_case();

    // a preset flag survives the sequencer's reset when the flag latch is released
    start_case("preset_flag_survives_reset", 64, 1640, 1'b1);
    rst_n = 1'b0;
    #(2.0 * PERIOD + 210.0);
    rst_n = 1'b1;
    #(5.0 * PERIOD);
    origin = $realtime;
    pulse_strobe(200.0);
    reach(80.0 * PERIOD);
    expect_samples(1);
    expect_flag_now(1'b1);
    end_case();

    // summary
    foreach (failed_cases[i]) $display("failed case: %s", failed_cases[i]);
    foreach (check_names[i]) $display("failed check: %s (%0d)", check_names[i], check_counts[i]);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
