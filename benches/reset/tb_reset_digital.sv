// Reset testbench of the logic top
`timescale 1ps/1ps

module tb_reset_digital;

  localparam int REFERENCE_PS = 2500;
  localparam int DIVIDER_PS = 2380;

  logic        fref = 1'b0;
  logic        fdiv = 1'b0;
  logic        rst_n;
  logic [7:0]  q = 8'h0F;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_address = 4'd0;
  logic [15:0] reg_write_data = 16'h0000;

  wire  [15:0] reg_read_data;
  wire  [3:0]  mod;
  wire  [4:0]  band;
  wire  [4:0]  trim;
  wire         high_range;
  wire         hold;
  wire         bias_en;
  wire         preset;
  wire         sub_en;
  wire         ready;

  string       case_name;
  bit          fdiv_running;

  bogle_digital dut (
    .fref(fref),
    .fdiv(fdiv),
    .rst_n(rst_n),
    .q(q),
    .reg_write(reg_write),
    .reg_address(reg_address),
    .reg_write_data(reg_write_data),
    .reg_read_data(reg_read_data),
    .mod(mod),
    .band(band),
    .trim(trim),
    .high_range(high_range),
    .hold(hold),
    .bias_en(bias_en),
    .preset(preset),
    .sub_en(sub_en),
    .ready(ready)
  );

  always #(REFERENCE_PS / 2) fref = ~fref;

  // The divider runs from time zero in one case and never toggles in the other
  initial begin
    #300;
    forever #(DIVIDER_PS / 2) if (fdiv_running) fdiv = ~fdiv;
  end

  function automatic int unknown_bits(input logic [15:0] value, input int width);
    int count;
    count = 0;
    for (int i = 0; i < width; i++)
      if (value[i] === 1'bx || value[i] === 1'bz) count++;
    return count;
  endfunction

  task automatic check_port(input string point, input string name, input logic [15:0] value, input int width);
    $display("reset_check case=%s point=%s port=%s width=%0d unknown=%0d", case_name, point, name, width,
             unknown_bits(value, width));
  endtask

  // Check every output, and the read data at every address
  task automatic check_outputs(input string point);
    check_port(point, "mod", 16'(mod), $bits(mod));
    check_port(point, "band", 16'(band), $bits(band));
    check_port(point, "trim", 16'(trim), $bits(trim));
    check_port(point, "high_range", 16'(high_range), $bits(high_range));
    check_port(point, "hold", 16'(hold), $bits(hold));
    check_port(point, "bias_en", 16'(bias_en), $bits(bias_en));
    check_port(point, "preset", 16'(preset), $bits(preset));
    check_port(point, "sub_en", 16'(sub_en), $bits(sub_en));
    check_port(point, "ready", 16'(ready), $bits(ready));
    for (int address = 0; address < 2 ** $bits(reg_address); address++) begin
      reg_address = 4'(address);
      #1;
      $display("reset_check case=%s point=%s port=reg_read_data address=%0d width=%0d unknown=%0d",
               case_name, point, address, $bits(reg_read_data), unknown_bits(reg_read_data, $bits(reg_read_data)));
    end
    reg_address = 4'd0;
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("reset_error no case given");
      $finish;
    end
    fdiv_running = case_name == "fdiv_running";
    $display("reset_start case=%s", case_name);

    // Assert reset from power-up, with fref running
    rst_n = 1'b0;
    repeat (20) @(posedge fref);
    #100;
    rst_n = 1'b1;

    // Check after the release and again once the sequencer has moved on
    repeat (4) @(posedge fref);
    #200;
    check_outputs("release");
    repeat (400) @(posedge fref);
    #200;
    check_outputs("running");
    $display("reset_done case=%s fdiv_edges_seen=%0d", case_name, dut.divider_count);
    $finish;
  end

endmodule
