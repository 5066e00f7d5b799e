// Divider count testbench
`timescale 1ps/1ps

module tb_divider_count;

  localparam int REFERENCE_PS = 2500;
  localparam int WINDOW = 2000;

  logic        fdiv = 1'b0;
  logic        fref = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] count;

  int          fdiv_half_ps = 1250;
  bit          fdiv_running = 1'b0;
  longint      true_edges = 0;

  bogle_divider_count dut (
    .fdiv(fdiv),
    .fref(fref),
    .rst_n(rst_n),
    .count(count)
  );

  always #(REFERENCE_PS / 2) fref = ~fref;

  initial forever begin
    wait (fdiv_running);
    #(fdiv_half_ps) fdiv = 1'b1;
    #(fdiv_half_ps) fdiv = 1'b0;
  end

  // Count edges from the release of the fdiv reset, as the counter does
  always @(posedge fdiv)
    if (dut.fdiv_rst_n) true_edges++;

  task automatic report(input bit ok, input string name, input string detail);
    $display("%s %s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // Run fdiv at a ratio of fref and follow the count in fref
  task automatic check_ratio(input string name, input real ratio, input int offset_ps);
    int     errors;
    int     largest_step;
    int     largest_lag;
    int     step;
    int     lag;
    longint start_true;
    logic [15:0] previous;
    logic [15:0] start_count;
    int     counted;
    real    expected;
    bit     ok;
    fdiv_running = 1'b0;
    rst_n = 1'b0;
    #(offset_ps + 10 * REFERENCE_PS);
    true_edges = 0;
    fdiv_half_ps = int'(real'(REFERENCE_PS) / ratio / 2.0);
    @(posedge fref);
    #(offset_ps);
    rst_n = 1'b1;
    fdiv_running = 1'b1;
    repeat (20) @(posedge fref);
    #10;
    errors = 0;
    largest_step = 0;
    largest_lag = 0;
    previous = count;
    start_count = count;
    start_true = true_edges;
    for (int k = 0; k < WINDOW; k++) begin
      @(posedge fref);
      #10;
      step = int'(16'(count - previous));
      lag = int'(true_edges - longint'(count));
      if (step < 0 || step > 2 || lag < 0 || lag > 6) errors++;
      if (step > largest_step) largest_step = step;
      if (lag > largest_lag) largest_lag = lag;
      previous = count;
    end
    counted = int'(16'(count - start_count));
    expected = real'(true_edges - start_true);
    ok = errors == 0 && real'(counted) >= expected - 4.0 && real'(counted) <= expected + 4.0;
    report(ok, name, $sformatf("%0d edges counted in %0d reference cycles (%0d true), largest step %0d, largest lag %0d",
                               counted, WINDOW, true_edges - start_true, largest_step, largest_lag));
  endtask

  // Stop fdiv and check that the count settles and holds
  task automatic check_stopped();
    logic [15:0] held;
    int          changes;
    fdiv_running = 1'b0;
    wait (fdiv == 1'b0);
    repeat (5) @(posedge fref);
    #10;
    held = count;
    changes = 0;
    repeat (500) begin
      @(posedge fref);
      #10;
      if (count != held) changes++;
    end
    report(changes == 0 && longint'(held) == true_edges % 65536, "divider_count_fdiv_stopped",
           $sformatf("count holds %0d (true %0d), %0d changes over 500 reference cycles",
                     held, true_edges % 65536, changes));
  endtask

  // Release reset with fdiv held
  task automatic check_reset_held();
    int changes;
    fdiv_running = 1'b0;
    rst_n = 1'b0;
    #(10 * REFERENCE_PS);
    true_edges = 0;
    rst_n = 1'b1;
    changes = 0;
    repeat (100) begin
      @(posedge fref);
      #10;
      if (count !== 16'd0) changes++;
    end
    report(changes == 0, "divider_count_reset_fdiv_held",
           $sformatf("count away from 0 in %0d of 100 reference cycles", changes));
  endtask

  initial begin
    $display("tb_divider_count: fdiv count into fref cases");
    check_reset_held();
    check_ratio("divider_count_ratio_0.67", 0.67, 300);
    check_ratio("divider_count_ratio_1.00", 1.00, 700);
    check_ratio("divider_count_ratio_1.00_aligned", 1.00, 0);
    check_ratio("divider_count_ratio_1.05", 1.05, 1100);
    check_ratio("divider_count_ratio_1.17", 1.17, 1900);
    check_stopped();
    $finish;
  end

endmodule
