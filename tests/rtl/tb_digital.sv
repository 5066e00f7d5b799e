// Logic top testbench with a behavioural ring and divider
`timescale 1ps/1fs

module tb_digital;

  localparam real REFERENCE_PS = 2500.0;
  localparam real PRESET_V = 0.30;
  localparam real VCTRL_LOW = 0.15;
  localparam real VCTRL_HIGH = 0.50;
  localparam real PROPORTIONAL_V = 0.8;
  localparam real INTEGRAL_V = 0.05;

  logic        fref = 1'b0;
  logic        fdiv = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  q = 8'h0F;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_address = 4'd0;
  logic [15:0] reg_write_data = 16'h0000;
  logic [15:0] reg_read_data;
  logic [3:0]  mod;
  logic [4:0]  band;
  logic [4:0]  trim;
  logic        high_range;
  logic        hold, bias_en, preset, sub_en, ready;

  bogle_digital dut (
    .fref(fref), .fdiv(fdiv), .rst_n(rst_n), .q(q),
    .reg_write(reg_write), .reg_address(reg_address), .reg_write_data(reg_write_data),
    .reg_read_data(reg_read_data), .mod(mod), .band(band), .trim(trim), .high_range(high_range), .hold(hold),
    .bias_en(bias_en), .preset(preset), .sub_en(sub_en), .ready(ready)
  );

  // Ring model: bands lower the frequency as the code rises, vctrl raises it
  real    fastest_hz = 6.9e9;
  real    band_ratio = 0.956;
  real    relative_kv = 0.375;
  real    vctrl = PRESET_V;
  real    integral = PRESET_V;
  bit     ring_running = 1'b0;
  logic   ring = 1'b0;
  realtime last_ring_edge = 0.0;
  real    ring_period_ps = 250.0;

  function automatic real ring_hz(input int code, input real control);
    return fastest_hz * (band_ratio ** code) * (1.0 + relative_kv * (control - PRESET_V));
  endfunction

  always #(REFERENCE_PS / 2.0) fref = ~fref;

  initial forever begin
    if (!ring_running) begin
      #100.0;
    end else begin
      ring_period_ps = 1.0e12 / ring_hz(int'(band), vctrl);
      ring = 1'b1;
      last_ring_edge = $realtime;
      #(ring_period_ps / 2.0);
      ring = 1'b0;
      #(ring_period_ps / 2.0);
    end
  end

  // Divider: a counter of ring cycles, taking the modulus once a cycle after its output edge
  int      ring_count = 0;
  int      modulus_in_use = 15;
  longint  fdiv_edges = 0;
  realtime last_fdiv_edge = 0.0;
  realtime fdiv_cycle_ps = 3750.0;

  always @(posedge ring) begin
    ring_count++;
    if (ring_count == 2) modulus_in_use = int'(mod);
    if (ring_count >= modulus_in_use) begin
      ring_count = 0;
      fdiv = 1'b1;
      fdiv_edges++;
      fdiv_cycle_ps = $realtime - last_fdiv_edge;
      last_fdiv_edge = $realtime;
    end else if (ring_count == modulus_in_use / 2) fdiv = 1'b0;
  end

  // Phase detector and pump: type-II update once a reference cycle while the loop is closed
  longint  reference_edges = 0;
  longint  fdiv_edges_at_close = 0;
  real     phase_error = 0.0;

  always @(posedge fref) begin
    if (preset) begin
      vctrl = PRESET_V;
      integral = PRESET_V;
    end
    if (hold) begin
      reference_edges = 0;
      fdiv_edges_at_close = fdiv_edges;
    end else begin
      reference_edges++;
      phase_error = real'(reference_edges) - real'(fdiv_edges - fdiv_edges_at_close)
                  - ($realtime - last_fdiv_edge) / fdiv_cycle_ps;
      integral += INTEGRAL_V * phase_error;
      if (integral < VCTRL_LOW) integral = VCTRL_LOW;
      if (integral > VCTRL_HIGH) integral = VCTRL_HIGH;
      vctrl = integral + PROPORTIONAL_V * phase_error;
      if (vctrl < VCTRL_LOW) vctrl = VCTRL_LOW;
      if (vctrl > VCTRL_HIGH) vctrl = VCTRL_HIGH;
    end
  end

  // Subsampler: the ring phase in eighths, clocked while sub_en is high
  int subsampler_edges = 0;
  always @(posedge fref) if (sub_en) begin
    int eighth;
    eighth = int'($floor(8.0 * ($realtime - last_ring_edge) / ring_period_ps)) % 8;
    #20.0;
    q = 8'h0F << eighth | 8'h0F >> (8 - eighth);
    subsampler_edges++;
  end

  // Rules checked on every edge
  int  band_searches_done = 0;
  bit  search_over = 1'b0;
  int  modulus_violations = 0;
  int  search_modulus_violations = 0;
  int  band_violations = 0;
  int  sub_en_violations = 0;
  int  trim_violations = 0;
  int  input_violations = 0;
  int  mash_cycles = 0;
  int  mash_off_cycles = 0;
  int  mash_off_modulus_errors = 0;
  logic [19:0] lowest_step = 20'hFFFFF;
  logic [19:0] highest_step = 20'h00000;
  realtime last_fref_rise = 0.0;
  logic [4:0] band_before = 5'd16;

  always @(posedge fref) last_fref_rise = $realtime;

  always @(posedge fdiv) begin
    #1.0;
    if (dut.state == 4'd3 && mod != 4'd15) search_modulus_violations++;
    if (search_over && (mod < 4'd5 || $isunknown(mod))) modulus_violations++;
    if (dut.mash_enable) begin
      mash_cycles++;
      mash_off_cycles = 0;
      mash_off_modulus_errors = 0;
      if (dut.modulator_input < 20'h80000 || dut.modulator_input > 20'hBFD70) input_violations++;
    end else begin
      mash_off_cycles++;
      if (mod != 4'd12) mash_off_modulus_errors++;
    end
    if (dut.route) begin
      if (dut.setpoint < lowest_step) lowest_step = dut.setpoint;
      if (dut.setpoint > highest_step) highest_step = dut.setpoint;
    end
  end

  always @(band) if (dut.fref_rst_n && (!hold || !preset)) band_violations++;
  always @(sub_en) if (fref) sub_en_violations++;
  always @(trim) if ($realtime - last_fref_rise > 200.0) trim_violations++;
  always @(posedge fref) begin
    if (dut.state > 4'd3 && dut.state != 4'd0) search_over = 1'b1;
    if (dut.state == 4'd2) search_over = 1'b0;
  end

  task automatic report(input bit ok, input string name, input string detail);
    $display("%s %s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  task automatic write_register(input logic [3:0] where, input logic [15:0] value);
    @(negedge fref);
    reg_write = 1'b1;
    reg_address = where;
    reg_write_data = value;
    @(negedge fref);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] where, output logic [15:0] value);
    @(negedge fref);
    reg_address = where;
    #1.0;
    value = reg_read_data;
  endtask

  function automatic int nearest_band(input real n);
    int  best;
    real distance;
    real best_distance;
    best = 0;
    best_distance = 1.0e30;
    for (int code = 0; code < 32; code++) begin
      distance = ring_hz(code, PRESET_V) - n * 400.0e6;
      if (distance < 0.0) distance = -distance;
      if (distance < best_distance) begin
        best_distance = distance;
        best = code;
      end
    end
    return best;
  endfunction

  task automatic wait_ready(input int limit, output int cycles);
    cycles = 0;
    while (!ready && cycles < limit) begin
      @(posedge fref);
      cycles++;
    end
  endtask

  // Mean modulus over whole fdiv cycles
  task automatic mean_modulus(input int cycles, output real mean, output int lowest, output int highest);
    longint total;
    total = 0;
    lowest = 99;
    highest = -1;
    repeat (cycles) begin
      @(posedge fdiv);
      #1.0;
      total += longint'(mod);
      if (int'(mod) < lowest) lowest = int'(mod);
      if (int'(mod) > highest) highest = int'(mod);
    end
    mean = real'(total) / real'(cycles);
  endtask

  initial begin
    int          cycles;
    logic [15:0] value;
    real         mean;
    int          lowest, highest;
    int          expected;
    int          violations_before;
    $display("tb_digital: logic top from reset to a closed loop on a behavioural ring");

    // Reset with the divider stopped
    #100.0;
    rst_n = 1'b0;
    repeat (10) @(posedge fref);
    rst_n = 1'b1;
    repeat (50) @(posedge fref);
    report(mod == 4'd15 && hold && fdiv_edges == 0, "modulus_15_before_divider_runs",
           $sformatf("mod %0d, hold %0d, %0d fdiv edges", mod, hold, fdiv_edges));

    // Start up at N = 10 in integer mode without calibration
    write_register(4'h0, 16'h0005);
    ring_running = 1'b1;
    wait_ready(40000, cycles);
    expected = nearest_band(10.0);
    report(ready && band == 5'(expected), "startup_n10_ready",
           $sformatf("ready after %0d reference cycles, band %0d (nearest %0d), vctrl %.3f V",
                     cycles, band, expected, vctrl));
    read_register(4'h5, value);
    report(value[0] && value[2] && !value[1] && value[11:8] == 4'd8, "startup_status",
           $sformatf("STATUS %04h", value));
    mean_modulus(512, mean, lowest, highest);
    report(lowest == 10 && highest == 10, "integer_mode_modulus",
           $sformatf("mod %0d to %0d in lock", lowest, highest));

    // Fractional set-point: NINT staged, sent with NFRAC
    write_register(4'h0, 16'h0007);
    write_register(4'h1, 16'h0009);
    repeat (300) @(posedge fref);
    report(ready, "nint_alone_keeps_lock", $sformatf("ready %0d", ready));
    write_register(4'h2, 16'h8000);
    repeat (3000) @(posedge fref);
    mean_modulus(4096, mean, lowest, highest);
    report(mean > 9.49 && mean < 9.51 && lowest >= 6 && highest <= 13 && ready, "fractional_9_5",
           $sformatf("mean mod %.4f, %0d to %0d, ready %0d", mean, lowest, highest, ready));

    // A set-point hop within the band, predistortion on
    write_register(4'h2, 16'hC000);
    repeat (3000) @(posedge fref);
    mean_modulus(4096, mean, lowest, highest);
    report(mean > 9.74 && mean < 9.76 && ready, "hop_9_75",
           $sformatf("mean mod %.4f, %0d to %0d, ready %0d", mean, lowest, highest, ready));

    // The ring moves out of reach: loss of lock and a new band search
    fastest_hz = 6.9e9 * 1.12;
    cycles = 0;
    while (ready && cycles < 5000) begin
      @(posedge fref);
      cycles++;
    end
    report(!ready, "loss_of_lock_seen", $sformatf("ready fell %0d cycles after the ring moved", cycles));
    wait_ready(40000, cycles);
    expected = nearest_band(9.75);
    read_register(4'h5, value);
    report(ready && value[1] && band == 5'(expected), "relock_new_band",
           $sformatf("ready after %0d cycles, band %0d (nearest %0d), STATUS %04h", cycles, band, expected, value));
    write_register(4'h5, 16'h0002);
    read_register(4'h5, value);
    report(!value[1], "loss_of_lock_cleared", $sformatf("STATUS %04h", value));

    // Integer mode at N = 12
    write_register(4'h0, 16'h0005);
    write_register(4'h1, 16'h000C);
    write_register(4'h2, 16'h0000);
    repeat (2000) @(posedge fref);
    wait_ready(60000, cycles);
    mean_modulus(512, mean, lowest, highest);
    report(ready && lowest == 12 && highest == 12, "integer_mode_n12",
           $sformatf("ready %0d, mod %0d to %0d, band %0d", ready, lowest, highest, band));

    // Calibration through the top, back at N = 10 fractional from a fresh start
    fastest_hz = 6.9e9;
    write_register(4'h1, 16'h000A);
    write_register(4'h2, 16'h0000);
    write_register(4'h0, 16'h000E);
    repeat (20) @(posedge fref);
    report(dut.state == 4'd0 && !bias_en && hold && !ready, "disable_turns_off",
           $sformatf("state %0d, bias_en %0d, hold %0d", dut.state, bias_en, hold));
    write_register(4'h0, 16'h000F);
    cycles = 0;
    while (dut.state != 4'd8 && dut.state != 4'd9 && cycles < 600000) begin
      @(posedge fref);
      cycles++;
    end
    read_register(4'h5, value);
    report((dut.state == 4'd8 || dut.state == 4'd9) && subsampler_edges > 0, "calibration_ends",
           $sformatf("state %0d after %0d cycles, STATUS %04h, %0d subsampler edges, trim %0d",
                     dut.state, cycles, value, subsampler_edges, trim));
    report(highest_step - lowest_step >= 20'h01000 && lowest_step >= 20'h80000 && highest_step <= 20'hBFD70,
           "calibration_step_reaches_fdiv",
           $sformatf("calibration set-point %05h to %05h in the fdiv domain", lowest_step, highest_step));

    // Calibration in integer mode at N = 12, which steps down from 11.99 with the MASH on
    write_register(4'h0, 16'h000C);
    write_register(4'h1, 16'h000C);
    write_register(4'h2, 16'h0000);
    repeat (20) @(posedge fref);
    violations_before = input_violations;
    write_register(4'h0, 16'h000D);
    cycles = 0;
    while (dut.state != 4'd8 && dut.state != 4'd9 && cycles < 600000) begin
      @(posedge fref);
      cycles++;
    end
    report((dut.state == 4'd8 || dut.state == 4'd9) && input_violations == violations_before,
           "calibration_end_n12_input_in_range",
           $sformatf("state %0d after %0d cycles, %0d MASH cycles outside 8.0 to 11.99",
                     dut.state, cycles, input_violations - violations_before));
    report(mash_off_cycles >= 4096 && mash_off_modulus_errors == 0, "calibration_n12_mash_off_before_end",
           $sformatf("MASH off for the last %0d fdiv cycles, %0d of them off modulus 12",
                     mash_off_cycles, mash_off_modulus_errors));

    // Rules over the whole run
    report(search_modulus_violations == 0, "modulus_15_in_band_search",
           $sformatf("%0d fdiv cycles off 15 during band search", search_modulus_violations));
    report(modulus_violations == 0, "modulus_5_to_15_after_band_search",
           $sformatf("%0d fdiv cycles outside 5 to 15", modulus_violations));
    report(input_violations == 0 && mash_cycles > 0, "modulator_input_8_to_11_99",
           $sformatf("%0d of %0d MASH cycles outside 8.0 to 11.99", input_violations, mash_cycles));
    report(band_violations == 0, "band_changes_with_loop_open",
           $sformatf("%0d band changes without hold and preset", band_violations));
    report(sub_en_violations == 0, "sub_en_changes_with_fref_low",
           $sformatf("%0d sub_en changes while fref high", sub_en_violations));
    report(trim_violations == 0, "trim_changes_after_rising_fref",
           $sformatf("%0d trim changes later than 200 ps after a rising fref edge", trim_violations));
    $finish;
  end

endmodule
