// Calibration testbench
`timescale 1ps/1ps

module tb_calibration;

  import bogle_calibration_pkg::*;

  localparam int TIMEOUT_CYCLES = 600000;

  // The pump measures 38.7 + 3.24 x trim uA, so its current goes as 11.94 + trim, not 10 + trim
  localparam real PUMP_BASE = 11.94;
  localparam real HIGH_RANGE = 2.0 / 0.75;

  logic        fref = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [3:0]  nint = 4'd10;
  logic [15:0] nfrac = '0;
  logic [4:0]  trim_start = 5'd13;
  logic signed [15:0] phase = '0;
  logic        phase_valid = 1'b0;
  logic        busy, sample_enable, done, fail;
  logic [3:0]  setpoint_int;
  logic [15:0] setpoint_frac;
  logic [4:0]  trim;
  logic        high_range;
  logic [15:0] fitted_gain, fitted_zero;
  logic signed [15:0] fitted_slope;
  logic [19:0] calibrated_n;
  logic [COEFFICIENT_BITS-1:0] coefficients, coefficient_slopes;

  bogle_calibration dut (
    .fref(fref), .rst_n(rst_n), .start(start), .nint(nint), .nfrac(nfrac),
    .trim_start(trim_start), .high_range_start(1'b0), .phase(phase), .phase_valid(phase_valid),
    .busy(busy), .sample_enable(sample_enable), .setpoint_int(setpoint_int),
    .setpoint_frac(setpoint_frac), .trim(trim), .high_range(high_range), .done(done), .fail(fail),
    .fitted_gain(fitted_gain), .fitted_zero(fitted_zero), .fitted_slope(fitted_slope),
    .calibrated_n(calibrated_n), .coefficients(coefficients), .coefficient_slopes(coefficient_slopes)
  );

  always #1250 fref = ~fref;

  // Loop of the case: one reference cycle of filter and ring, pump charge as an impulse
  real transition [4][4];
  real charge [4];
  real pump_scale;
  real loop_state [4];
  real divider_phase;
  real lock_phase;
  real ring_fraction;
  real nominal_n;
  real delayed [16];
  bit  mash;
  int  accumulator [3];
  int  carry_delayed [3];
  int  latency;
  real expected_low [COEFFICIENT_FIELDS];
  real expected_high [COEFFICIENT_FIELDS];
  real tolerance [COEFFICIENT_FIELDS];
  int  decoded_previous;
  int  cases = 0;
  int  passed = 0;
  int  failed = 0;
  int  level_errors;

  task automatic report(input bit ok, input string name, input string detail);
    $display("%s %s %s", ok ? "PASS" : "FAIL", name, detail);
    if (ok) passed++;
    else failed++;
  endtask

  function automatic real setpoint_value();
    return real'(setpoint_int) + real'(setpoint_frac) / 65536.0;
  endfunction

  // Pump current of the trim and range in use, the start code in the low range being the case's
  function automatic real pump_current();
    return (PUMP_BASE + real'(trim)) * (high_range ? HIGH_RANGE : 1.0);
  endfunction

  // Divider modulus of one cycle, through a MASH 1-1-1 with +mash, or ideal
  function automatic real modulus(input real setpoint);
    int whole, fraction, sum [3], carry [3], value;
    if (!mash) return setpoint;
    whole = int'($floor(setpoint));
    fraction = int'((setpoint - real'(whole)) * 65536.0 + 0.5);
    for (int i = 0; i < 3; i++) begin
      sum[i] = accumulator[i] + (i == 0 ? fraction : sum[i-1]);
      carry[i] = sum[i] >> 16;
      sum[i] &= 65535;
    end
    value = whole + carry[0] + carry[1] - carry_delayed[0] + carry[2] - 2 * carry_delayed[1] + carry_delayed[2];
    for (int i = 0; i < 3; i++) accumulator[i] = sum[i];
    carry_delayed[0] = carry[1];
    carry_delayed[2] = carry_delayed[1];
    carry_delayed[1] = carry[2];
    return real'(value);
  endfunction

  // Advance the loop by one reference cycle and decode the ring phase
  task automatic loop_cycle();
    real next [4];
    real error;
    real ring;
    int  decoded;
    int  step;
    for (int i = 15; i > 0; i--) delayed[i] = delayed[i-1];
    delayed[0] = setpoint_value();
    if (busy && (delayed[0] < 8.0 || delayed[0] > 11.99 + 1e-9)) level_errors++;
    divider_phase += real'(modulus(delayed[latency])) - nominal_n;
    error = (divider_phase - loop_state[3]) * pump_current() / pump_scale;
    for (int i = 0; i < 4; i++) begin
      next[i] = 0.0;
      for (int j = 0; j < 4; j++) next[i] += transition[i][j] * (loop_state[j] + charge[j] * error);
    end
    for (int i = 0; i < 4; i++) loop_state[i] = next[i];
    ring_fraction += nominal_n - $floor(nominal_n);
    ring_fraction -= $floor(ring_fraction);
    ring = ring_fraction + loop_state[3] + lock_phase;
    decoded = int'($floor(8.0 * ring)) % 8;
    if (decoded < 0) decoded += 8;
    step = (decoded - decoded_previous + 12) % 8 - 4;
    decoded_previous = decoded;
    phase <= phase + 16'(step);
  endtask

  // Run one case from the file
  task automatic run_case(input int file);
    string name;
    logic [8*64-1:0] name_text;
    int    fields, case_nint, case_nfrac, case_trim, low, high, expect_fail, expect_range, cycles;
    real   measured_gain, zero, gain, value;
    real   fitted_k, fitted_z, true_k, gain_error, zero_error;
    bit    ok;
    // Read the name into a vector, which every simulator's $fscanf accepts
    fields = $fscanf(file, "%s %d %d %d %d %f %f %f %f %d %d %d %d", name_text, case_nint, case_nfrac, case_trim,
                     latency, lock_phase, measured_gain, zero, gain, low, high, expect_fail, expect_range);
    for (int i = 0; i < 20 + 3 * COEFFICIENT_FIELDS; i++) begin
      fields += $fscanf(file, "%f", value);
      if (i < 16) transition[i / 4][i % 4] = value;
      else if (i < 20) charge[i - 16] = value;
      else if (i < 20 + COEFFICIENT_FIELDS) expected_low[i - 20] = value;
      else if (i < 20 + 2 * COEFFICIENT_FIELDS) expected_high[i - 20 - COEFFICIENT_FIELDS] = value;
      else tolerance[i - 20 - 2 * COEFFICIENT_FIELDS] = value;
    end
    if (fields != 33 + 3 * COEFFICIENT_FIELDS) begin
      report(1'b0, "calibration_case_file", $sformatf("%0d of %0d fields read", fields, 33 + 3 * COEFFICIENT_FIELDS));
      return;
    end

    name = $sformatf("%0s", name_text);

    // Lock the loop at the case's N
    $display("case %s: K %.3f MHz, fz %.2f kHz, latency %0d", name, gain / 1e6, zero / 1e3, latency);
    nint = 4'(case_nint);
    nfrac = 16'(case_nfrac);
    trim_start = 5'(case_trim);
    nominal_n = real'(case_nint) + real'(case_nfrac) / 65536.0;
    pump_scale = PUMP_BASE + real'(case_trim);
    loop_state = '{0.0, 0.0, 0.0, 0.0};
    divider_phase = 0.0;
    ring_fraction = 0.0;
    decoded_previous = 0;
    level_errors = 0;
    accumulator = '{0, 0, 0};
    carry_delayed = '{0, 0, 0};
    foreach (delayed[i]) delayed[i] = nominal_n;
    rst_n = 1'b0;
    repeat (3) @(posedge fref);
    rst_n = 1'b1;
    phase_valid = 1'b1;
    repeat (20) begin
      @(posedge fref);
      loop_cycle();
    end

    // Calibrate
    @(negedge fref);
    start = 1'b1;
    @(posedge fref);
    loop_cycle();
    @(negedge fref);
    start = 1'b0;
    cycles = 0;
    while (!done && cycles < TIMEOUT_CYCLES) begin
      @(posedge fref);
      loop_cycle();
      cycles++;
    end
    if (!done) begin
      report(1'b0, {"calibration_", name}, $sformatf("no result after %0d cycles", cycles));
      return;
    end

    // Compare with the case's loop after the chosen trim
    fitted_k = real'(fitted_gain) / 256.0 * 1e6;
    fitted_z = real'(fitted_zero) / 16.0 * 1e3;
    true_k = gain * pump_current() / pump_scale;
    gain_error = true_k > 0.0 ? fitted_k / true_k - 1.0 : 1.0;
    zero_error = fitted_z / zero - 1.0;
    $display("  %0d cycles, trim %0d (%0d to %0d), range %0d (%0d), fail %0d, K %.3f against %.3f MHz (%.2f%%), fz %.2f against %.2f kHz (%.2f%%)",
             cycles, trim, low, high, high_range, expect_range, fail, fitted_k / 1e6, true_k / 1e6, 100.0 * gain_error,
             fitted_z / 1e3, zero / 1e3, 100.0 * zero_error);
    report(level_errors == 0, {"calibration_levels_", name},
           $sformatf("%0d cycles with the set-point outside 8.0 to 11.99", level_errors));
    if (expect_fail == 2) begin
      report(fail && trim == 5'(case_trim) && !high_range && coefficients == NOMINAL_COEFFICIENTS,
             {"calibration_failure_", name},
             $sformatf("fail %0d, trim %0d kept, nominal coefficients %0d", fail, trim,
                       coefficients == NOMINAL_COEFFICIENTS));
      cases++;
      return;
    end
    report(gain_error < 0.02 && gain_error > -0.02, {"calibration_gain_", name},
           $sformatf("%.2f%%", 100.0 * gain_error));
    report(zero_error < 0.02 && zero_error > -0.02, {"calibration_zero_", name},
           $sformatf("%.2f%%", 100.0 * zero_error));
    if (expect_fail != 0)
      ok = fail && (trim == 5'd0 || trim == 5'd31) && int'(trim) >= low && int'(trim) <= high;
    else
      ok = !fail && int'(trim) >= low && int'(trim) <= high;
    ok = ok && int'(high_range) == expect_range;
    report(ok, {"calibration_trim_", name}, $sformatf("trim %0d in range %0d, fail %0d", trim, high_range, fail));
    check_coefficients(name, int'(trim) == high ? expected_high : expected_low, expect_fail != 0);
    cases++;
  endtask

  // Predistortion fields against those of the case's loop at the chosen trim
  // A failed calibration leaves the gain far from 10 MHz, where the fields along their slopes
  // no longer hold, so only the poles of the slow section, which follow the zero alone, are checked.
  task automatic check_coefficients(input string name, input real expected [COEFFICIENT_FIELDS],
                                    input bit poles_only);
    real deviation, worst;
    int  worst_field;
    worst = 0.0;
    worst_field = 0;
    for (int i = poles_only ? FIELD_SLOW_A1 : 0; i < COEFFICIENT_FIELDS; i++) begin
      deviation = real'(coefficient_field(coefficients, i)) / 262144.0 - expected[i];
      if (deviation < 0.0) deviation = -deviation;
      if (deviation / tolerance[i] > worst) begin
        worst = deviation / tolerance[i];
        worst_field = i;
      end
    end
    report(worst < 1.0, {"calibration_coefficients_", name},
           $sformatf("worst field %0d off by %.2f of the change that a 2%% error of gain or zero makes",
                     worst_field, worst));
  endtask

  initial begin
    int    file;
    string path;
    if (!$value$plusargs("cases=%s", path)) path = "tests/cases/calibration/cases.txt";
    mash = $test$plusargs("mash");
    if (mash) $display("tb_calibration: divider through a MASH 1-1-1");
    $display("tb_calibration: fitted gain, zero and trim against the reference loop");
    file = $fopen(path, "r");
    if (file == 0) begin
      report(1'b0, "calibration_case_file", {"cannot open ", path});
    end else begin
      // Skip comment lines, run the others
      while (!$feof(file)) begin
        int    c;
        string line;
        c = $fgetc(file);
        if (c < 0) break;
        if (c == "#") begin
          void'($fgets(line, file));
          continue;
        end
        void'($ungetc(c, file));
        run_case(file);
        c = $fgetc(file);
      end
      $fclose(file);
      if (cases == 0) report(1'b0, "calibration_case_file", {"no case in ", path});
    end
    $display("tb_calibration: %0d cases, %0d passed, %0d failed", cases, passed, failed);
    $finish;
  end

endmodule
