// MASH testbench
`timescale 1ps/1ps

module tb_mash;

  // Four accumulator periods, so that the dither's 256 ones in every 511 cycles add two to the sum
  localparam int CYCLES = 262144;
  localparam longint PERIODS = 64'(CYCLES) / 65536;
  localparam longint DITHER_SHARE = 2;
  localparam int RECORD = 4096;

  // First 64 outputs at 1/8, as the budget's bit-exact model gives them
  localparam int KNOWN = 64;
  localparam int KNOWN_OUTPUT [KNOWN] = '{
    0, 0, 1, -1, 1, 0, -1, 2, -2, 2, -1, 1, -1, 2, -2, 1, 0, 0, 1, -1, 1, 0, -1, 2, -2, 2, -1, 1, -1, 2, -2, 1,
    0, 0, 1, -1, 1, 0, -1, 2, -2, 2, -1, 1, 0, -1, 1, 0, 0, 0, 1, -1, 1, 0, -1, 2, -2, 2, 0, -2, 3, -2, 1, 0};

  logic        fdiv = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable = 1'b1;
  logic [3:0]  integer_part = 4'd10;
  logic [15:0] fraction = 16'h0000;
  logic [3:0]  mod;

  bogle_mash dut (
    .fdiv(fdiv),
    .rst_n(rst_n),
    .enable(enable),
    .integer_part(integer_part),
    .fraction(fraction),
    .mod(mod)
  );

  always #1250 fdiv = ~fdiv;

  task automatic report(input bit ok, input string name, input string detail);
    $display("%s %s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  task automatic apply_reset();
    @(negedge fdiv);
    rst_n = 1'b0;
    #100;
    rst_n = 1'b1;
    repeat (2) @(posedge fdiv);
  endtask

  // Sum the MASH output over a long run
  // The mean must lie within 2^-17 of the fraction plus the dither's share, about half of 2^-16.
  task automatic check_mean(input logic [3:0] integer_value, input logic [15:0] fraction_value);
    longint total;
    longint expected;
    int     offset;
    int     lowest;
    int     highest;
    int     lowest_mod;
    int     highest_mod;
    bit     ok;
    integer_part = integer_value;
    fraction = fraction_value;
    enable = 1'b1;
    apply_reset();
    total = 0;
    lowest = 99;
    highest = -99;
    lowest_mod = 99;
    highest_mod = -99;
    repeat (CYCLES) begin
      @(posedge fdiv);
      #10;
      offset = int'(mod) - int'(integer_value);
      total += longint'(offset);
      if (offset < lowest) lowest = offset;
      if (offset > highest) highest = offset;
      if (int'(mod) < lowest_mod) lowest_mod = int'(mod);
      if (int'(mod) > highest_mod) highest_mod = int'(mod);
    end
    expected = longint'(fraction_value) * PERIODS + DITHER_SHARE;
    ok = (total - expected <= 2) && (expected - total <= 2)
         && lowest >= -3 && highest <= 4 && lowest_mod >= 5 && highest_mod <= 15;
    report(ok, $sformatf("mash_mean_%0d_%04h", integer_value, fraction_value),
           $sformatf("sum %0d over %0d cycles (expected %0d), output %0d to %0d, mod %0d to %0d",
                     total, CYCLES, expected, lowest, highest, lowest_mod, highest_mod));
  endtask

  // Check that the dither runs at 1/8
  // Undithered, 1/8 repeats every 16 cycles from cleared accumulators. Dithered, it follows the
  // budget's bit-exact model, differs from itself 16 cycles earlier in most cycles, and starts
  // again from the same seed after a spell in integer mode.
  task automatic check_dither();
    int record [RECORD];
    int known_errors;
    int repeats_broken;
    int restart_errors;
    integer_part = 4'd10;
    fraction = 16'h2000;
    enable = 1'b1;
    apply_reset();
    for (int index = 0; index < RECORD; index++) begin
      @(posedge fdiv);
      #10;
      record[index] = int'(mod) - 10;
    end
    known_errors = 0;
    for (int index = 0; index < KNOWN; index++)
      if (record[index] != KNOWN_OUTPUT[index]) known_errors++;
    repeats_broken = 0;
    for (int index = 16; index < RECORD; index++)
      if (record[index] != record[index - 16]) repeats_broken++;
    report(known_errors == 0, "mash_dither_known_answer",
           $sformatf("%0d of the first %0d outputs at 1/8 differ from the bit-exact model", known_errors, KNOWN));
    report(repeats_broken >= RECORD / 2, "mash_dither_breaks_period_16",
           $sformatf("%0d of %0d outputs at 1/8 differ from the one 16 cycles earlier", repeats_broken, RECORD - 16));

    // Leave fractional mode for ten cycles and come back
    enable = 1'b0;
    repeat (10) @(posedge fdiv);
    #10;
    enable = 1'b1;
    restart_errors = 0;
    for (int index = 0; index < KNOWN; index++) begin
      @(posedge fdiv);
      #10;
      if (int'(mod) - 10 != KNOWN_OUTPUT[index]) restart_errors++;
    end
    report(restart_errors == 0, "mash_dither_restarts",
           $sformatf("%0d of the first %0d outputs after integer mode differ from the bit-exact model",
                     restart_errors, KNOWN));
  endtask

  // Hold the integer part with the MASH bypassed
  task automatic check_bypass(input logic [3:0] integer_value);
    int errors;
    integer_part = integer_value;
    fraction = 16'h5A5A;
    enable = 1'b0;
    apply_reset();
    errors = 0;
    repeat (1000) begin
      @(posedge fdiv);
      #10;
      if (mod !== integer_value) errors++;
    end
    report(errors == 0, $sformatf("mash_bypass_%0d", integer_value),
           $sformatf("%0d of 1000 cycles differ from the integer part", errors));
  endtask

  // Check the reset modulus while fdiv is stopped
  task automatic check_reset_stopped();
    logic [3:0] during;
    logic [3:0] after;
    integer_part = 4'd8;
    fraction = 16'h8000;
    enable = 1'b1;
    repeat (20) @(posedge fdiv);
    force fdiv = 1'b0;
    #5000;
    rst_n = 1'b0;
    #100;
    during = mod;
    rst_n = 1'b1;
    #10000;
    after = mod;
    release fdiv;
    report(during == 4'd10 && after == 4'd10, "mash_reset_fdiv_stopped",
           $sformatf("mod %0d in reset and %0d after release with fdiv stopped", during, after));
  endtask

  initial begin
    $display("tb_mash: MASH 1-1-1 cases");
    check_mean(4'd8, 16'h0001);
    check_mean(4'd8, 16'h8000);
    check_mean(4'd9, 16'h1000);
    check_mean(4'd10, 16'h1000);
    check_mean(4'd10, 16'h5555);
    check_mean(4'd10, 16'hA3D7);
    check_mean(4'd11, 16'hC000);
    check_mean(4'd11, 16'hFD70);
    check_mean(4'd11, 16'hFFFF);
    check_dither();
    check_bypass(4'd12);
    check_bypass(4'd8);
    check_reset_stopped();
    $finish;
  end

endmodule
