// Lock detector testbench
`timescale 1ps/1ps

module tb_lock_detect;

  localparam int REFERENCE_PS = 2500;
  localparam int WINDOW = 256;

  logic        fref = 1'b0;
  logic        fdiv = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic [15:0] count;
  logic        locked;
  logic        loss_of_lock;

  int          fdiv_period_ps = REFERENCE_PS;
  int          jitter_ps = 0;
  bit          fdiv_running = 1'b0;
  int          loss_pulses = 0;
  int          long_pulses = 0;
  int          jitter_state = 1;

  bogle_divider_count counter (
    .fdiv(fdiv),
    .fref(fref),
    .rst_n(rst_n),
    .count(count)
  );

  bogle_lock_detect dut (
    .fref(fref),
    .rst_n(rst_n),
    .enable(enable),
    .divider_count(count),
    .locked(locked),
    .loss_of_lock(loss_of_lock)
  );

  always #(REFERENCE_PS / 2) fref = ~fref;

  // Divider edges with an optional dither of the edge time, as the MASH gives in lock
  initial begin
    #700;
    forever begin
      wait (fdiv_running);
      jitter_state = (jitter_state * 1103 + 12345) % 65536;
      fdiv = 1'b1;
      #(fdiv_period_ps / 2);
      fdiv = 1'b0;
      #(fdiv_period_ps - fdiv_period_ps / 2 + (jitter_ps == 0 ? 0 : jitter_state % (2 * jitter_ps + 1) - jitter_ps));
    end
  end

  // Count loss pulses and flag any that last longer than one cycle
  logic loss_before = 1'b0;
  always @(posedge fref) begin
    if (loss_of_lock) loss_pulses++;
    if (loss_of_lock && loss_before) long_pulses++;
    loss_before <= loss_of_lock;
  end

  task automatic report(input bit ok, input string name, input string detail);
    $display("%s %s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  task automatic restart(input int period_ps, input int jitter);
    enable = 1'b0;
    fdiv_period_ps = period_ps;
    jitter_ps = jitter;
    fdiv_running = 1'b1;
    repeat (20) @(posedge fref);
    #10;
    enable = 1'b1;
    loss_pulses = 0;
  endtask

  // Wait for lock and report the reference cycles it took
  task automatic lock_case(input string name, input int period_ps, input int jitter,
                           input bit expect_lock);
    int cycles;
    restart(period_ps, jitter);
    cycles = 0;
    while (!locked && cycles < 12 * WINDOW) begin
      @(posedge fref);
      #10;
      cycles++;
    end
    if (expect_lock)
      report(locked && cycles >= 4 * WINDOW - 2 && cycles <= 5 * WINDOW + 8 && loss_pulses == 0, name,
             $sformatf("locked after %0d reference cycles (four windows are %0d), %0d loss pulses",
                       cycles, 4 * WINDOW, loss_pulses));
    else
      report(!locked, name, $sformatf("fdiv period %0d ps, no lock in %0d reference cycles",
                                       period_ps, cycles));
  endtask

  // From lock, move fdiv and watch for loss of lock
  task automatic loss_case(input string name, input int period_ps, input bit expect_loss);
    int cycles;
    lock_case({name, "_lock_first"}, REFERENCE_PS, 0, 1'b1);
    fdiv_period_ps = period_ps;
    cycles = 0;
    while (locked && cycles < 8 * WINDOW) begin
      @(posedge fref);
      #10;
      cycles++;
    end
    @(posedge fref);
    #10;
    if (expect_loss)
      report(!locked && loss_pulses == 1 && cycles <= 2 * WINDOW + 8, name,
             $sformatf("fdiv period %0d ps, lock lost after %0d reference cycles, %0d loss pulses",
                       period_ps, cycles, loss_pulses));
    else
      report(locked && loss_pulses == 0, name,
             $sformatf("fdiv period %0d ps, still locked after %0d reference cycles", period_ps, cycles));
  endtask

  initial begin
    $display("tb_lock_detect: lock and loss-of-lock cases");
    #5000;
    rst_n = 1'b1;

    // Lock
    lock_case("lock_equal_frequency", REFERENCE_PS, 0, 1'b1);
    lock_case("lock_half_count_per_window_fast", 2495, 0, 1'b1);
    lock_case("lock_half_count_per_window_slow", 2505, 0, 1'b1);
    lock_case("lock_dithered_edges", REFERENCE_PS, 150, 1'b1);
    lock_case("no_lock_1.5_counts_per_window", 2485, 0, 1'b0);
    lock_case("no_lock_3_counts_per_window_fast", 2471, 0, 1'b0);
    lock_case("no_lock_3_counts_per_window_slow", 2529, 0, 1'b0);
    lock_case("no_lock_modulus_15_ratio", 3750, 0, 1'b0);

    // Hysteresis and loss
    loss_case("hold_lock_2_counts_per_window", 2481, 1'b0);
    loss_case("hold_lock_2_counts_per_window_slow", 2519, 1'b0);
    loss_case("loss_4_counts_per_window_fast", 2461, 1'b1);
    loss_case("loss_4_counts_per_window_slow", 2539, 1'b1);

    // Stop fdiv in lock
    lock_case("lock_before_stop", REFERENCE_PS, 0, 1'b1);
    fdiv_running = 1'b0;
    repeat (2 * WINDOW + 8) @(posedge fref);
    #10;
    report(!locked && loss_pulses == 1, "loss_fdiv_stopped",
           $sformatf("locked %0d, %0d loss pulses", locked, loss_pulses));

    // Disable in lock
    lock_case("lock_before_disable", REFERENCE_PS, 0, 1'b1);
    enable = 1'b0;
    @(posedge fref);
    #10;
    report(!locked && loss_pulses == 0, "disable_clears_lock",
           $sformatf("locked %0d one cycle after enable fell, %0d loss pulses", locked, loss_pulses));

    report(long_pulses == 0, "loss_pulse_one_cycle",
           $sformatf("%0d loss pulses longer than one reference cycle", long_pulses));
    $finish;
  end

endmodule
