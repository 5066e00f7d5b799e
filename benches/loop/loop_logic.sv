// Co-simulated loop logic
`timescale 1ps/1ps

module loop_logic (
  input  wire [11:0] din,
  output wire [5:0]  dout
);

  localparam logic [3:0]  INTEGER_PART = 4'd10;
  localparam logic [15:0] STEP_FRACTION = 16'h1000;

  wire       fref  = din[0];
  wire       fdiv  = din[1];
  wire [7:0] q     = din[9:2];
  wire       rst_n = din[10];
  wire       step  = din[11];

  logic [1:0]  fref_reset_sync;
  logic        fref_rst_n;
  logic [1:0]  step_sync;
  logic        step_request;
  logic        sub_en;
  logic [19:0] modulator_input;
  logic [3:0]  mod;
  logic [7:0]  word;
  logic [2:0]  phase;
  logic signed [15:0] unwrapped;
  logic        phase_valid;
  logic [15:0] fdiv_count;

  // Release reset on fref
  always_ff @(posedge fref or negedge rst_n)
    if (!rst_n) fref_reset_sync <= 2'b00;
    else        fref_reset_sync <= {fref_reset_sync[0], 1'b1};

  assign fref_rst_n = fref_reset_sync[1];

  // Sample the step pin
  always_ff @(posedge fref or negedge fref_rst_n)
    if (!fref_rst_n) step_sync <= 2'b00;
    else             step_sync <= {step_sync[0], step};

  // Launch the request half a reference cycle away from the fdiv edge
  // The subsampler gates fref with sub_en in an AND cell, so sub_en also
  // changes only while fref is low.
  always_ff @(negedge fref or negedge fref_rst_n)
    if (!fref_rst_n) begin
      step_request <= 1'b0;
      sub_en       <= 1'b0;
    end else begin
      step_request <= step_sync[1];
      sub_en       <= 1'b1;
    end

  bogle_predistortion predistortion (
    .fdiv(fdiv),
    .rst_n(rst_n),
    .bypass(1'b1),
    .setpoint({INTEGER_PART, step_request ? STEP_FRACTION : 16'h0000}),
    .modulator_input(modulator_input)
  );

  // Run the modulator only for a step, as the logic top does in integer mode, because its dither
  // moves the modulus at a zero fraction
  bogle_mash mash (
    .fdiv(fdiv),
    .rst_n(rst_n),
    .enable(step_request),
    .integer_part(modulator_input[19:16]),
    .fraction(modulator_input[15:0]),
    .mod(mod)
  );

  bogle_phase_decoder phase_decoder (
    .fref(fref),
    .rst_n(fref_rst_n),
    .q(q),
    .word(word),
    .phase(phase),
    .unwrapped(unwrapped),
    .valid(phase_valid)
  );

  bogle_divider_count divider_count (
    .fdiv(fdiv),
    .fref(fref),
    .rst_n(rst_n),
    .count(fdiv_count)
  );

  assign dout = {sub_en, 1'b0, mod};

  // Log every reference cycle
  // Each line is written 1 ps after the edge, so it holds what that edge loaded, and is
  // flushed at once so that the file is complete when a run is cut short.
  integer log_file;
  longint edge_time;

  initial begin
    log_file = $fopen("loop_logic.log", "w");
    $fwrite(log_file, "# time_ps phase unwrapped_eighths q_hex fdiv_count\n");
    $fflush(log_file);
  end

  always @(posedge fref) begin
    edge_time = $time;
    #1;
    $fwrite(log_file, "%0d %0d %0d %02h %0d\n", edge_time, phase, unwrapped, q, fdiv_count);
    $fflush(log_file);
  end

endmodule
