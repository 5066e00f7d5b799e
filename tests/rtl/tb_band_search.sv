// Band search testbench
`timescale 1ps/1ps

module tb_band_search;

  localparam int REFERENCE_PS = 2500;
  localparam real REFERENCE_HZ = 400.0e6;
  localparam int MODULUS = 15;
  localparam int TRIAL_CYCLES = 1024;

  logic        fref = 1'b0;
  logic        fdiv = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [19:0] setpoint = 20'hA0000;
  logic [15:0] count;
  logic [4:0]  band;
  logic        busy;
  logic        done;

  // Ring model: a higher band code gives a lower frequency, as in the ring bench
  real         fastest_hz = 6.9e9;
  real         band_ratio = 0.956;
  bit          ring_running = 1'b1;
  int          search_cycles = 0;

  bogle_divider_count counter (
    .fdiv(fdiv),
    .fref(fref),
    .rst_n(rst_n),
    .count(count)
  );

  bogle_band_search dut (
    .fref(fref),
    .rst_n(rst_n),
    .start(start),
    .setpoint(setpoint),
    .divider_count(count),
    .band(band),
    .busy(busy),
    .done(done)
  );

  always #(REFERENCE_PS / 2) fref = ~fref;

  function automatic real ring_hz(input int code);
    return fastest_hz * (band_ratio ** code);
  endfunction

  // Divider at modulus 15, edges placed on an absolute time grid so no error builds up
  initial begin
    real next_edge;
    next_edge = 900.0;
    forever begin
      if (!ring_running) begin
        fdiv = 1'b0;
        #1000;
        next_edge = $realtime + 1000.0;
      end else begin
        next_edge += 1.0e12 * MODULUS / ring_hz(int'(band));
        #(next_edge - $realtime - 200.0);
        fdiv = 1'b1;
        #200;
        fdiv = 1'b0;
      end
    end
  end

  task automatic report(input bit ok, input string name, input string detail);
    $display("%s %s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  function automatic real count_of(input int code);
    return real'(TRIAL_CYCLES) * ring_hz(code) / MODULUS / REFERENCE_HZ;
  endfunction

  // Run one search and compare with the band whose count is nearest the target
  task automatic search_case(input string name, input real fastest, input real ratio,
                             input logic [19:0] target_n);
    real target;
    real best_distance;
    real distance;
    real runner_up;
    int  best;
    int  cycles;
    bit  ok;
    fastest_hz = fastest;
    band_ratio = ratio;
    setpoint = target_n;
    target = real'(TRIAL_CYCLES) * real'(target_n) / 65536.0 / MODULUS;
    best = 0;
    best_distance = 1.0e9;
    runner_up = 1.0e9;
    for (int code = 0; code < 32; code++) begin
      distance = count_of(code) - target;
      if (distance < 0.0) distance = -distance;
      if (distance < best_distance) begin
        runner_up = best_distance;
        best_distance = distance;
        best = code;
      end else if (distance < runner_up) runner_up = distance;
    end
    @(posedge fref);
    #10;
    start = 1'b1;
    @(posedge fref);
    #10;
    start = 1'b0;
    cycles = 0;
    while (!done && cycles < 10 * (TRIAL_CYCLES + 20)) begin
      @(posedge fref);
      #10;
      cycles++;
    end
    search_cycles = cycles;
    // Two bands within 1.5 counts of the same distance may go either way
    ok = done && !busy && (int'(band) == best || runner_up - best_distance < 1.5 &&
         (count_of(int'(band)) - target < best_distance + 1.5 && target - count_of(int'(band)) < best_distance + 1.5));
    report(ok, name, $sformatf("band %0d, nearest %0d (target %.1f counts, band %0d gives %.1f), %0d reference cycles",
                               band, best, target, band, count_of(int'(band)), cycles));
  endtask

  initial begin
    $display("tb_band_search: band search cases on a ring model");
    #5000;
    rst_n = 1'b1;
    repeat (10) @(posedge fref);
    report(band == 5'd16 && !busy && !done, "band_search_after_reset",
           $sformatf("band %0d, busy %0d, done %0d", band, busy, done));

    // Targets across N on the nominal curve
    search_case("band_search_n10", 6.9e9, 0.956, 20'hA0000);
    report(search_cycles == 5 * (TRIAL_CYCLES + 18), "band_search_five_trials",
           $sformatf("%0d reference cycles, five trials of %0d", search_cycles, TRIAL_CYCLES + 18));
    search_case("band_search_n8", 6.9e9, 0.956, 20'h80000);
    search_case("band_search_n9_3", 6.9e9, 0.956, 20'h94CCD);
    search_case("band_search_n11_99", 6.9e9, 0.956, 20'hBFD70);
    search_case("band_search_n12", 6.9e9, 0.956, 20'hC0000);

    // Curves of the slow and fast corners
    search_case("band_search_slow_ring_n10", 5.2e9, 0.962, 20'hA0000);
    search_case("band_search_fast_ring_n10", 9.4e9, 0.965, 20'hA0000);

    // Targets just above and below one band, where the final comparison decides
    search_case("band_search_nearer_of_two_upper", 6.9e9, 0.956, 20'hA4000);
    search_case("band_search_nearer_of_two_lower", 6.9e9, 0.956, 20'h9D000);

    // Ends of the bank
    search_case("band_search_below_slowest", 6.9e9, 0.956, 20'h40000);
    report(band == 5'd31, "band_search_slowest_band", $sformatf("band %0d", band));
    search_case("band_search_above_fastest", 4.0e9, 0.99, 20'hC0000);
    report(band == 5'd0 && search_cycles == 6 * (TRIAL_CYCLES + 18), "band_search_sixth_trial_at_band_0",
           $sformatf("band %0d after %0d reference cycles", band, search_cycles));
    search_case("band_search_fastest_band_nearest", 4.4e9, 0.956, 20'hB0000);

    // A ring that does not run ends at the fastest band
    ring_running = 1'b0;
    setpoint = 20'hA0000;
    start = 1'b1;
    @(posedge fref);
    #10;
    start = 1'b0;
    repeat (7 * (TRIAL_CYCLES + 18)) @(posedge fref);
    #10;
    report(done && band == 5'd0, "band_search_ring_stopped", $sformatf("done %0d, band %0d", done, band));
    ring_running = 1'b1;

    // A start during a search begins again
    setpoint = 20'hA0000;
    start = 1'b1;
    @(posedge fref);
    #10;
    start = 1'b0;
    repeat (3000) @(posedge fref);
    search_case("band_search_restart", 6.9e9, 0.956, 20'h90000);
    $finish;
  end

endmodule
