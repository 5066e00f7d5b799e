// Sequencer testbench
`timescale 1ps/1ps

module tb_sequencer;

  localparam int BIAS_CYCLES = 8;
  localparam int PRESET_CYCLES = 16;
  localparam int PRESET_TIMEOUT = 64;
  localparam int SEARCH_TIMEOUT = 200;
  localparam int TARGET_CYCLES = 4;
  localparam int TARGET_TIMEOUT = 32;
  localparam int CLOSE_CYCLES = 2;
  localparam int LOCK_TIMEOUT = 300;
  localparam int CALIBRATION_TIMEOUT = 500;

  localparam logic [3:0] OFF = 4'd0;
  localparam logic [3:0] BIAS = 4'd1;
  localparam logic [3:0] PRESET = 4'd2;
  localparam logic [3:0] SEARCH = 4'd3;
  localparam logic [3:0] TARGET = 4'd4;
  localparam logic [3:0] CLOSE = 4'd5;
  localparam logic [3:0] LOCK_WAIT = 4'd6;
  localparam logic [3:0] CALIBRATE = 4'd7;
  localparam logic [3:0] READY = 4'd8;
  localparam logic [3:0] CAL_FAILED = 4'd9;

  logic fref = 1'b0;
  logic rst_n = 1'b1;
  logic enable = 1'b1;
  logic calibrate = 1'b1;
  logic band_override = 1'b0;
  logic trim_override = 1'b0;
  logic setpoint_settled = 1'b1;
  logic band_busy = 1'b0;
  logic band_done = 1'b0;
  logic locked = 1'b0;
  logic loss_of_lock = 1'b0;
  logic cal_busy = 1'b0;
  logic cal_done = 1'b0;
  logic cal_fail = 1'b0;

  logic bias_en, preset, hold, search_setpoint, band_start, band_load, lock_enable;
  logic cal_start, cal_route, cal_abort, ready, timed_out;
  logic [3:0] state;

  // Models of the blocks around the sequencer
  bit   fdiv_alive = 1'b1;
  bit   lock_possible = 1'b1;
  int   calibration_outcome = 1;   // 1 done, 2 fail, 3 fail flagged while busy, 0 never ends
  int   handshake_cycles = 0;
  int   band_cycles = 0;
  int   lock_cycles = 0;
  int   calibration_cycles = 0;
  logic search_before = 1'b1;

  int   violations = 0;
  int   band_starts = 0;
  int   cal_starts = 0;
  int   cal_aborts = 0;
  int   timeouts = 0;
  logic [3:0] trace [$];

  bogle_sequencer #(
    .BIAS_CYCLES(BIAS_CYCLES),
    .PRESET_CYCLES(PRESET_CYCLES),
    .PRESET_TIMEOUT(PRESET_TIMEOUT),
    .SEARCH_TIMEOUT(SEARCH_TIMEOUT),
    .TARGET_CYCLES(TARGET_CYCLES),
    .TARGET_TIMEOUT(TARGET_TIMEOUT),
    .CLOSE_CYCLES(CLOSE_CYCLES),
    .LOCK_TIMEOUT(LOCK_TIMEOUT),
    .CALIBRATION_TIMEOUT(CALIBRATION_TIMEOUT)
  ) dut (
    .fref(fref), .rst_n(rst_n),
    .enable(enable), .calibrate(calibrate), .band_override(band_override), .trim_override(trim_override),
    .setpoint_settled(setpoint_settled), .band_busy(band_busy), .band_done(band_done),
    .locked(locked), .loss_of_lock(loss_of_lock),
    .cal_busy(cal_busy), .cal_done(cal_done), .cal_fail(cal_fail),
    .bias_en(bias_en), .preset(preset), .hold(hold), .search_setpoint(search_setpoint),
    .band_start(band_start), .band_load(band_load), .lock_enable(lock_enable),
    .cal_start(cal_start), .cal_route(cal_route), .cal_abort(cal_abort),
    .ready(ready), .timed_out(timed_out), .state(state)
  );

  always #1250 fref = ~fref;

  // Block models, each a few cycles slow
  always @(posedge fref) begin
    // Set-point handshake: settles 6 cycles after the request changes
    if (search_setpoint != search_before) handshake_cycles = 6;
    search_before = search_setpoint;
    if (handshake_cycles > 0) handshake_cycles--;
    setpoint_settled <= fdiv_alive && handshake_cycles == 0;

    // Band search: busy for 40 cycles after its start
    if (band_start) begin
      band_busy <= 1'b1;
      band_done <= 1'b0;
      band_cycles = 40;
    end else if (band_busy) begin
      band_cycles--;
      if (band_cycles == 0) begin
        band_busy <= 1'b0;
        band_done <= 1'b1;
      end
    end

    // Lock: 50 cycles after the loop closes
    if (!lock_enable) begin
      locked <= 1'b0;
      lock_cycles = 0;
    end else if (lock_possible) begin
      lock_cycles++;
      if (lock_cycles == 50) locked <= 1'b1;
    end

    // Calibration: 60 cycles, then done or fail
    if (cal_abort) begin
      cal_busy <= 1'b0;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
    end else if (cal_start) begin
      cal_busy <= 1'b1;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
      calibration_cycles = 60;
    end else if (cal_busy && calibration_outcome != 0) begin
      calibration_cycles--;
      if (calibration_cycles == 30 && calibration_outcome == 3) cal_fail <= 1'b1;
      if (calibration_cycles == 0) begin
        cal_busy <= 1'b0;
        cal_done <= calibration_outcome != 2;
        cal_fail <= calibration_outcome >= 2;
      end
    end
  end

  // Check the output rules every cycle and record the states
  always @(negedge fref) if (rst_n) begin
    if (band_load && !hold) violations++;
    if (preset && !hold) violations++;
    if (!bias_en && (!hold || preset)) violations++;
    if (ready && (hold || !lock_enable)) violations++;
    if (lock_enable && hold) violations++;
    if (cal_route && state != CALIBRATE) violations++;
    if (!search_setpoint && state inside {OFF, BIAS, PRESET, SEARCH}) violations++;
    if (band_start) band_starts++;
    if (cal_start) cal_starts++;
    if (cal_abort) cal_aborts++;
    if (timed_out) timeouts++;
    if (trace.size() == 0 || trace[$] != state) trace.push_back(state);
  end

  task automatic report(input bit ok, input string name, input string detail);
    $display("%s %s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  function automatic string trace_text();
    string text;
    text = "";
    foreach (trace[i]) text = {text, $sformatf(" %0d", trace[i])};
    return text;
  endfunction

  function automatic bit trace_is(input logic [3:0] expected []);
    if (trace.size() != expected.size()) return 1'b0;
    foreach (expected[i]) if (trace[i] != expected[i]) return 1'b0;
    return 1'b1;
  endfunction

  task automatic clear_counts();
    trace.delete();
    violations = 0;
    band_starts = 0;
    cal_starts = 0;
    cal_aborts = 0;
    timeouts = 0;
  endtask

  task automatic wait_state(input logic [3:0] wanted, input int limit, output int cycles);
    cycles = 0;
    while (state != wanted && cycles < limit) begin
      @(posedge fref);
      #10;
      cycles++;
    end
    @(negedge fref);
    #10;
  endtask

  task automatic fresh_start();
    rst_n = 1'b0;
    #3000;
    clear_counts();
    trace.push_back(state);
    rst_n = 1'b1;
  endtask

  initial begin
    int cycles;
    int first_bias;
    $display("tb_sequencer: start-up, relock and time-out cases");

    // Reset outputs
    #100;
    rst_n = 1'b0;
    #1000;
    report(!bias_en && !preset && hold && search_setpoint && !ready && state == OFF, "sequencer_reset_outputs",
           $sformatf("bias_en %0d preset %0d hold %0d ready %0d state %0d", bias_en, preset, hold, ready, state));

    // Full start-up with calibration
    fresh_start();
    wait_state(READY, 2000, cycles);
    report(trace_is('{OFF, BIAS, PRESET, SEARCH, TARGET, CLOSE, LOCK_WAIT, CALIBRATE, READY}) && violations == 0,
           "startup_order", $sformatf("states%s, %0d rule violations", trace_text(), violations));
    report(ready && !hold && !preset && bias_en && band_starts == 1 && cal_starts == 1, "startup_ready",
           $sformatf("ready %0d after %0d cycles, %0d band starts, %0d calibration starts",
                     ready, cycles, band_starts, cal_starts));

    // Bias time and preset time
    fresh_start();
    wait_state(PRESET, 200, first_bias);
    report(first_bias >= BIAS_CYCLES && first_bias <= BIAS_CYCLES + 3, "bias_settle_time",
           $sformatf("preset after %0d cycles of bias", first_bias));
    wait_state(SEARCH, 200, cycles);
    report(cycles >= PRESET_CYCLES - 1 && cycles <= PRESET_CYCLES + 2 && hold && preset, "preset_hold_time",
           $sformatf("band search after %0d cycles of preset with hold %0d", cycles, hold));

    // Loss of lock in ready goes back to band search
    wait_state(READY, 2000, cycles);
    clear_counts();
    @(negedge fref);
    loss_of_lock = 1'b1;
    @(negedge fref);
    loss_of_lock = 1'b0;
    wait_state(READY, 2000, cycles);
    report(trace_is('{READY, PRESET, SEARCH, TARGET, CLOSE, LOCK_WAIT, CALIBRATE, READY}) && violations == 0
           && band_starts == 1 && cal_aborts == 0, "relock_after_loss",
           $sformatf("states%s, %0d band starts, %0d violations", trace_text(), band_starts, violations));

    // Loss of lock during calibration aborts it
    clear_counts();
    loss_of_lock = 1'b1;
    @(negedge fref);
    loss_of_lock = 1'b0;
    wait_state(CALIBRATE, 2000, cycles);
    repeat (10) @(posedge fref);
    @(negedge fref);
    loss_of_lock = 1'b1;
    @(negedge fref);
    loss_of_lock = 1'b0;
    wait_state(READY, 2000, cycles);
    report(cal_aborts == 1 && cal_starts == 2 && band_starts == 2 && state == READY && violations == 0,
           "loss_during_calibration_aborts",
           $sformatf("states%s, %0d aborts, %0d calibration starts", trace_text(), cal_aborts, cal_starts));

    // Calibration failure
    calibration_outcome = 2;
    fresh_start();
    wait_state(CAL_FAILED, 2000, cycles);
    repeat (20) @(posedge fref);
    #10;
    report(state == CAL_FAILED && !ready && !hold && lock_enable && timeouts == 0, "calibration_failure",
           $sformatf("state %0d, ready %0d, hold %0d", state, ready, hold));

    // Failure flagged before the calibration has finished
    calibration_outcome = 3;
    fresh_start();
    wait_state(CALIBRATE, 2000, cycles);
    repeat (45) @(posedge fref);
    #10;
    report(state == CALIBRATE && cal_fail && cal_busy, "calibration_failure_waits_for_end",
           $sformatf("state %0d with fail %0d and busy %0d", state, cal_fail, cal_busy));
    wait_state(CAL_FAILED, 100, cycles);
    report(state == CAL_FAILED && !cal_busy, "calibration_failure_after_end",
           $sformatf("state %0d, busy %0d", state, cal_busy));

    // Calibration that never ends times out
    calibration_outcome = 0;
    fresh_start();
    wait_state(CALIBRATE, 2000, cycles);
    wait_state(CAL_FAILED, CALIBRATION_TIMEOUT + 20, cycles);
    report(state == CAL_FAILED && cycles >= CALIBRATION_TIMEOUT - 2 && timeouts == 1 && cal_aborts == 1,
           "calibration_timeout", $sformatf("failed after %0d cycles, %0d time-outs, %0d aborts",
                                            cycles, timeouts, cal_aborts));
    calibration_outcome = 1;

    // No calibration
    calibrate = 1'b0;
    fresh_start();
    wait_state(READY, 2000, cycles);
    report(trace_is('{OFF, BIAS, PRESET, SEARCH, TARGET, CLOSE, LOCK_WAIT, READY}) && cal_starts == 0,
           "calibrate_off", $sformatf("states%s", trace_text()));
    calibrate = 1'b1;

    // A trim override skips the calibration
    trim_override = 1'b1;
    fresh_start();
    wait_state(READY, 2000, cycles);
    report(trace_is('{OFF, BIAS, PRESET, SEARCH, TARGET, CLOSE, LOCK_WAIT, READY}) && cal_starts == 0,
           "trim_override_skips_calibration", $sformatf("states%s", trace_text()));
    trim_override = 1'b0;

    // A band override skips the search
    band_override = 1'b1;
    fresh_start();
    wait_state(READY, 2000, cycles);
    report(trace_is('{OFF, BIAS, PRESET, TARGET, CLOSE, LOCK_WAIT, CALIBRATE, READY}) && band_starts == 0
           && violations == 0, "band_override_skips_search", $sformatf("states%s", trace_text()));
    band_override = 1'b0;

    // No lock: time-out and retry from the preset
    lock_possible = 1'b0;
    fresh_start();
    wait_state(LOCK_WAIT, 2000, cycles);
    wait_state(PRESET, LOCK_TIMEOUT + 20, cycles);
    report(state == PRESET && hold && preset && cycles >= LOCK_TIMEOUT - 2 && timeouts == 1, "lock_timeout_retries",
           $sformatf("back to preset after %0d cycles of lock wait, %0d time-outs", cycles, timeouts));
    wait_state(SEARCH, 200, cycles);
    report(band_starts == 2 && violations == 0, "lock_timeout_searches_again",
           $sformatf("%0d band starts", band_starts));
    lock_possible = 1'b1;

    // A dead divider never settles the set-point; the waits time out and go on
    fdiv_alive = 1'b0;
    fresh_start();
    wait_state(SEARCH, PRESET_TIMEOUT + 100, cycles);
    report(state == SEARCH && timeouts == 1, "handshake_timeout_preset",
           $sformatf("band search after %0d cycles, %0d time-outs", cycles + BIAS_CYCLES, timeouts));
    wait_state(CLOSE, 200, cycles);
    report(state == CLOSE && timeouts == 2, "handshake_timeout_target",
           $sformatf("%0d time-outs", timeouts));
    fdiv_alive = 1'b1;

    // Disable from ready turns everything off
    fresh_start();
    wait_state(READY, 2000, cycles);
    @(negedge fref);
    enable = 1'b0;
    repeat (2) @(posedge fref);
    #10;
    report(state == OFF && !bias_en && hold && !preset && !ready, "disable_turns_off",
           $sformatf("state %0d bias_en %0d hold %0d ready %0d", state, bias_en, hold, ready));
    enable = 1'b1;
    wait_state(READY, 2000, cycles);
    report(state == READY, "enable_again", $sformatf("ready again after %0d cycles", cycles));

    // Disable during calibration aborts it
    clear_counts();
    loss_of_lock = 1'b1;
    @(negedge fref);
    loss_of_lock = 1'b0;
    wait_state(CALIBRATE, 2000, cycles);
    @(negedge fref);
    enable = 1'b0;
    repeat (2) @(posedge fref);
    #10;
    report(state == OFF && cal_aborts == 1, "disable_during_calibration_aborts",
           $sformatf("state %0d, %0d aborts", state, cal_aborts));
    enable = 1'b1;

    report(violations == 0, "output_rules", $sformatf("%0d violations in the last case", violations));
    $finish;
  end

endmodule
