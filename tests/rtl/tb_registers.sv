// Register block testbench
`timescale 1ps/1ps

module tb_registers;

  logic        fref = 1'b0;
  logic        rst_n = 1'b0;
  logic        write = 1'b0;
  logic [2:0]  address = 3'd0;
  logic [15:0] write_data = 16'h0000;
  logic [15:0] read_data;

  logic        enable, fractional, predistortion, calibrate, band_override, trim_override;
  logic [4:0]  band_value, trim_value;
  logic        high_range_value;
  logic [3:0]  nint;
  logic [15:0] nfrac;

  logic        locked = 1'b0;
  logic        loss_of_lock = 1'b0;
  logic        timed_out = 1'b0;
  logic        band_done = 1'b0;
  logic        cal_done = 1'b0;
  logic        cal_fail = 1'b0;
  logic        fitted_in_use = 1'b0;
  logic [3:0]  state = 4'd0;
  logic [4:0]  band_in_use = 5'd0;
  logic [4:0]  trim_in_use = 5'd0;
  logic        high_range_in_use = 1'b0;
  logic [15:0] fitted_gain = 16'h0000;
  logic [15:0] fitted_zero = 16'h0000;

  int          setpoint_changes = 0;
  logic [19:0] setpoint_seen = 20'h00000;

  bogle_registers dut (
    .fref(fref), .rst_n(rst_n),
    .write(write), .address(address), .write_data(write_data), .read_data(read_data),
    .enable(enable), .fractional(fractional), .predistortion(predistortion), .calibrate(calibrate),
    .band_override(band_override), .trim_override(trim_override),
    .band_value(band_value), .trim_value(trim_value), .high_range_value(high_range_value),
    .nint(nint), .nfrac(nfrac),
    .locked(locked), .loss_of_lock(loss_of_lock), .timed_out(timed_out), .band_done(band_done),
    .cal_done(cal_done), .cal_fail(cal_fail), .fitted_in_use(fitted_in_use), .state(state),
    .band_in_use(band_in_use), .trim_in_use(trim_in_use), .high_range_in_use(high_range_in_use),
    .fitted_gain(fitted_gain), .fitted_zero(fitted_zero)
  );

  always #1250 fref = ~fref;

  // Count the cycles in which the active set-point changes
  always @(posedge fref) begin
    #1;
    if ({nint, nfrac} != setpoint_seen) setpoint_changes++;
    setpoint_seen = {nint, nfrac};
  end

  task automatic report(input bit ok, input string name, input string detail);
    $display("%s %s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  task automatic write_register(input logic [2:0] where, input logic [15:0] value);
    @(negedge fref);
    write = 1'b1;
    address = where;
    write_data = value;
    @(negedge fref);
    write = 1'b0;
    write_data = 16'hDEAD;
  endtask

  task automatic expect_read(input string name, input logic [2:0] where, input logic [15:0] expected);
    logic [15:0] value;
    @(negedge fref);
    address = where;
    #1;
    value = read_data;
    report(value === expected, name, $sformatf("address %0d reads %04h, expected %04h", where, value, expected));
  endtask

  initial begin
    logic [19:0] setpoint_before;
    int          changes_before;
    $display("tb_registers: register block cases");
    #3000;
    rst_n = 1'b1;
    repeat (2) @(posedge fref);

    // Reset values
    expect_read("reset_ctrl", 3'h0, 16'h000D);
    report(enable && !fractional && predistortion && calibrate && !band_override && !trim_override,
           "reset_ctrl_fields", $sformatf("enable %0d fractional %0d predistortion %0d calibrate %0d overrides %0d%0d",
                                          enable, fractional, predistortion, calibrate, band_override, trim_override));
    expect_read("reset_nint", 3'h1, 16'h000A);
    expect_read("reset_nfrac", 3'h2, 16'h0000);
    report(nint == 4'd10 && nfrac == 16'h0000, "reset_setpoint", $sformatf("N %0d + %04h/65536", nint, nfrac));
    expect_read("reset_band", 3'h3, 16'h0010);
    expect_read("reset_trim", 3'h4, 16'h0015);
    expect_read("reset_status", 3'h5, 16'h0000);

    // Control fields
    write_register(3'h0, 16'hFFF2);
    expect_read("ctrl_write_fields", 3'h0, 16'h0032);
    report(!enable && fractional && !predistortion && !calibrate && band_override && trim_override,
           "ctrl_outputs", "fields follow the write");
    write_register(3'h0, 16'h000D);

    // NINT is staged until NFRAC is written
    changes_before = setpoint_changes;
    write_register(3'h1, 16'h000B);
    repeat (3) @(posedge fref);
    expect_read("nint_staged_read", 3'h1, 16'h000B);
    report(nint == 4'd10 && setpoint_changes == changes_before, "nint_staged_not_sent",
           $sformatf("active N %0d, %0d set-point changes", nint, setpoint_changes - changes_before));
    write_register(3'h2, 16'h8000);
    repeat (2) @(posedge fref);
    report(nint == 4'd11 && nfrac == 16'h8000 && setpoint_changes == changes_before + 1,
           "nfrac_sends_both_at_once",
           $sformatf("active N %0d + %04h/65536 in %0d change", nint, nfrac, setpoint_changes - changes_before));
    expect_read("nfrac_read", 3'h2, 16'h8000);

    // A second NFRAC write reuses the staged NINT
    write_register(3'h2, 16'h1000);
    report(nint == 4'd11 && nfrac == 16'h1000, "nfrac_alone", $sformatf("active N %0d + %04h/65536", nint, nfrac));

    // NINT held within 8 to 12
    write_register(3'h1, 16'h0003);
    expect_read("nint_low_held_to_8", 3'h1, 16'h0008);
    write_register(3'h1, 16'h000F);
    expect_read("nint_high_held_to_12", 3'h1, 16'h000C);
    write_register(3'h2, 16'h0000);
    report(nint == 4'd12 && nfrac == 16'h0000, "nint_12_sent", $sformatf("active N %0d", nint));

    // Override values and read-only fields
    band_in_use = 5'd21;
    trim_in_use = 5'd7;
    write_register(3'h3, 16'hFFE5);
    expect_read("band_override_and_in_use", 3'h3, 16'h1505);
    report(band_value == 5'd5, "band_value_output", $sformatf("band_value %0d", band_value));
    write_register(3'h4, 16'hFFDC);
    expect_read("trim_override_and_in_use", 3'h4, 16'h071C);
    report(trim_value == 5'd28 && !high_range_value, "trim_value_output",
           $sformatf("trim_value %0d, range %0d", trim_value, high_range_value));
    high_range_in_use = 1'b1;
    write_register(3'h4, 16'h0023);
    expect_read("range_override_and_in_use", 3'h4, 16'h2723);
    report(trim_value == 5'd3 && high_range_value, "range_value_output",
           $sformatf("trim_value %0d, range %0d", trim_value, high_range_value));
    fitted_gain = 16'h0A3C;
    fitted_zero = 16'h1F16;
    expect_read("cal_gain_read", 3'h6, 16'h0A3C);
    expect_read("cal_zero_read", 3'h7, 16'h1F16);
    write_register(3'h6, 16'h5555);
    write_register(3'h7, 16'h5555);
    expect_read("cal_gain_read_only", 3'h6, 16'h0A3C);
    expect_read("cal_zero_read_only", 3'h7, 16'h1F16);

    // Status fields
    locked = 1'b1;
    band_done = 1'b1;
    cal_done = 1'b1;
    cal_fail = 1'b0;
    fitted_in_use = 1'b1;
    state = 4'd8;
    expect_read("status_levels", 3'h5, 16'h084D);
    locked = 1'b0;
    band_done = 1'b0;
    cal_done = 1'b0;
    fitted_in_use = 1'b0;
    cal_fail = 1'b1;
    state = 4'd9;
    expect_read("status_cal_fail", 3'h5, 16'h0910);
    cal_fail = 1'b0;
    state = 4'd0;

    // Sticky loss of lock, cleared by writing 1
    @(negedge fref);
    loss_of_lock = 1'b1;
    @(negedge fref);
    loss_of_lock = 1'b0;
    repeat (5) @(posedge fref);
    expect_read("loss_of_lock_sticky", 3'h5, 16'h0002);
    write_register(3'h5, 16'hFFFD);
    expect_read("loss_of_lock_kept_by_writing_0", 3'h5, 16'h0002);
    write_register(3'h5, 16'h0002);
    expect_read("loss_of_lock_cleared_by_writing_1", 3'h5, 16'h0000);

    // A new loss in the cycle of the clearing write wins
    @(negedge fref);
    write = 1'b1;
    address = 3'h5;
    write_data = 16'h0022;
    loss_of_lock = 1'b1;
    timed_out = 1'b1;
    @(negedge fref);
    write = 1'b0;
    loss_of_lock = 1'b0;
    timed_out = 1'b0;
    expect_read("loss_in_clearing_cycle_kept", 3'h5, 16'h0022);
    write_register(3'h5, 16'h0020);
    expect_read("timed_out_cleared_alone", 3'h5, 16'h0002);

    // No write without the strobe
    setpoint_before = {nint, nfrac};
    @(negedge fref);
    address = 3'h2;
    write_data = 16'h7777;
    repeat (3) @(posedge fref);
    report({nint, nfrac} == setpoint_before, "no_write_without_strobe", $sformatf("active N %0d + %04h/65536", nint, nfrac));

    // Reset in the middle restores every value
    rst_n = 1'b0;
    #100;
    rst_n = 1'b1;
    expect_read("reset_again_ctrl", 3'h0, 16'h000D);
    expect_read("reset_again_nint", 3'h1, 16'h000A);
    expect_read("reset_again_status", 3'h5, 16'h0000);
    report(nint == 4'd10 && nfrac == 16'h0000, "reset_again_setpoint", $sformatf("N %0d + %04h/65536", nint, nfrac));
    $finish;
  end

endmodule
