// Predistortion testbench
`timescale 1ps/1ps

module tb_predistortion;

  import bogle_calibration_pkg::*;

  localparam logic [19:0] LOWER_LIMIT = 20'h80000;
  localparam logic [19:0] UPPER_LIMIT = 20'hBFD70;

  logic        fdiv = 1'b0;
  logic        rst_n = 1'b1;
  logic        bypass = 1'b0;
  logic        gentle = 1'b0;
  logic        load = 1'b0;
  logic [COEFFICIENT_BITS-1:0] coefficients = NOMINAL_COEFFICIENTS;
  logic [19:0] setpoint = 20'hA0000;
  logic [19:0] modulator_input;

  bogle_predistortion dut (
    .fdiv(fdiv),
    .rst_n(rst_n),
    .bypass(bypass),
    .gentle(gentle),
    .load(load),
    .coefficients(coefficients),
    .setpoint(setpoint),
    .modulator_input(modulator_input)
  );

  always #1250 fdiv = ~fdiv;

  task automatic report(input bit ok, input string name, input string detail);
    $display("%s %s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  task automatic settle(input logic [19:0] value, input int cycles);
    @(negedge fdiv);
    setpoint = value;
    repeat (cycles) @(posedge fdiv);
  endtask

  // Step the set-point and follow the output
  task automatic check_step(input string name, input logic [19:0] start, input logic [19:0] target,
                            input real lowest_ratio = 2.8, input real highest_ratio = 3.4);
    int    step;
    int    deviation;
    int    peak;
    int    peak_cycle;
    int    final_error;
    real   ratio;
    bit    ok;
    bypass = 1'b0;
    settle(start, 3000);
    step = int'(target) - int'(start);
    peak = 0;
    peak_cycle = 0;
    @(negedge fdiv);
    setpoint = target;
    for (int cycle = 0; cycle < 3000; cycle++) begin
      @(posedge fdiv);
      #10;
      deviation = int'(modulator_input) - int'(start);
      if ((step > 0 && deviation > peak) || (step < 0 && deviation < peak)) begin
        peak = deviation;
        peak_cycle = cycle;
      end
    end
    final_error = int'(modulator_input) - int'(target);
    ratio = real'(peak) / real'(step);
    ok = ratio > lowest_ratio && ratio < highest_ratio && final_error == 0;
    report(ok, name, $sformatf("peak %.3f times the step at cycle %0d, final error %0d LSB",
                               ratio, peak_cycle, final_error));
  endtask

  // Step toward a limit and check that the output is held
  task automatic check_clamp(input string name, input logic [19:0] start, input logic [19:0] target,
                             input logic [19:0] limit);
    logic [19:0] lowest;
    logic [19:0] highest;
    bit          reached;
    bit          ok;
    string       state;
    bypass = 1'b0;
    settle(start, 3000);
    lowest = 20'hFFFFF;
    highest = 20'h00000;
    reached = 1'b0;
    @(negedge fdiv);
    setpoint = target;
    repeat (3000) begin
      @(posedge fdiv);
      #10;
      if (modulator_input < lowest) lowest = modulator_input;
      if (modulator_input > highest) highest = modulator_input;
      if (modulator_input == limit) reached = 1'b1;
    end
    state = reached ? "reached" : "not reached";
    ok = reached && lowest >= LOWER_LIMIT && highest <= UPPER_LIMIT && modulator_input == target;
    report(ok, name, $sformatf("output %05h to %05h, limit %05h %s, final %05h",
                               lowest, highest, limit, state, modulator_input));
  endtask

  // Pass every value unchanged in bypass
  task automatic check_bypass();
    logic [19:0] values [8] = '{20'hA0000, 20'hA1000, 20'hC0000, 20'h80000, 20'hBFD70,
                                20'h8FFFF, 20'h12345, 20'hFFFFF};
    int          errors;
    bypass = 1'b1;
    errors = 0;
    foreach (values[i]) begin
      @(negedge fdiv);
      setpoint = values[i];
      #10;
      if (modulator_input !== setpoint) errors++;
      repeat (3) begin
        @(posedge fdiv);
        #10;
        if (modulator_input !== setpoint) errors++;
      end
    end
    report(errors == 0, "predistortion_bypass_exact",
           $sformatf("%0d mismatches over %0d set-points", errors, $size(values)));
  endtask

  // Leave bypass without a transient, with the set-point unchanged or arriving with the release
  task automatic check_bypass_exit(input string name, input logic [19:0] rest, input logic [19:0] arriving);
    int changes;
    bypass = 1'b1;
    settle(rest, 10);
    @(negedge fdiv);
    bypass = 1'b0;
    setpoint = arriving;
    changes = 0;
    repeat (600) begin
      @(posedge fdiv);
      #10;
      if (modulator_input !== arriving) changes++;
    end
    report(changes == 0, name, $sformatf("%0d cycles away from %05h after bypass was released", changes, arriving));
  endtask

  // Nominal set with its numerators set equal to its denominators
  function automatic logic [COEFFICIENT_BITS-1:0] identity_set();
    logic [COEFFICIENT_BITS-1:0] value;
    value = '0;
    value[FIELD_SLOW_A1 * COEFFICIENT_WIDTH +: COEFFICIENT_WIDTH] = coefficient_field(NOMINAL_COEFFICIENTS, FIELD_SLOW_A1);
    value[FIELD_SLOW_A2 * COEFFICIENT_WIDTH +: COEFFICIENT_WIDTH] = coefficient_field(NOMINAL_COEFFICIENTS, FIELD_SLOW_A2);
    return value;
  endfunction

  // Load a coefficient set while bypassed
  // The set is taken while load is high, as the logic top holds it with its set-point
  task automatic load_set(input logic [COEFFICIENT_BITS-1:0] value);
    bypass = 1'b1;
    @(negedge fdiv);
    coefficients = value;
    load = 1'b1;
  endtask

  initial begin
    $display("tb_predistortion: set-point filter cases");
    rst_n = 1'b0;
    #3000;
    rst_n = 1'b1;
    check_step("predistortion_step_up", 20'hA0000, 20'hA1000);
    check_step("predistortion_step_down", 20'hA1000, 20'hA0000);
    check_step("predistortion_hop", 20'hA0000, 20'hA2000);
    check_clamp("predistortion_clamp_high", 20'hB8000, 20'hBE666, UPPER_LIMIT);
    check_clamp("predistortion_clamp_low", 20'h88000, 20'h81000, LOWER_LIMIT);
    // A loaded set with every C field at zero passes the set-point unchanged
    load_set(identity_set());
    check_step("predistortion_loaded_identity", 20'hA0000, 20'hA1000, 0.999, 1.001);
    load_set(NOMINAL_COEFFICIENTS);
    check_step("predistortion_reloaded_nominal", 20'hA0000, 20'hA1000);
    // Gentle shaping never passes the end of the step, up or down
    gentle = 1'b1;
    check_step("predistortion_gentle_up", 20'hB7D70, 20'hBFD70, 0.9, 1.00001);
    check_step("predistortion_gentle_down", 20'h88000, 20'h80000, 0.9, 1.00001);
    gentle = 1'b0;
    check_bypass();
    check_bypass_exit("predistortion_bypass_exit", 20'hA8000, 20'hA8000);
    check_bypass_exit("predistortion_bypass_exit_new_setpoint", 20'hA0000, 20'hA2000);
    $finish;
  end

endmodule
