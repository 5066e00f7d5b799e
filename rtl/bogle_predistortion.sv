// Set-point predistortion filter

module bogle_predistortion
  import bogle_predistortion_pkg::*;
#(
  parameter int S0_C0_VALUE = S0_C0,
  parameter int S0_C1_VALUE = S0_C1,
  parameter int S0_C2_VALUE = S0_C2,
  parameter int S0_A1_VALUE = S0_A1,
  parameter int S0_A2_VALUE = S0_A2,
  parameter int S1_C0_VALUE = S1_C0,
  parameter int S1_C1_VALUE = S1_C1,
  parameter int S1_C2_VALUE = S1_C2,
  parameter int S1_A1_VALUE = S1_A1,
  parameter int S1_A2_VALUE = S1_A2
) (
  input  logic        fdiv,
  input  logic        rst_n,
  input  logic        bypass,
  input  logic [19:0] setpoint,
  output logic [19:0] modulator_input
);

  localparam int WIDTH = 36;
  localparam int GUARD_BITS = DATA_FRACTION_BITS - 16;
  localparam logic [19:0] LOWER_LIMIT = 20'h80000;
  localparam logic [19:0] UPPER_LIMIT = 20'hBFD70;

  logic [1:0] reset_sync;
  logic       fdiv_rst_n;
  logic       primed;
  logic       track;
  logic signed [WIDTH-1:0] filter_in, lowpass_out, filter_out;
  logic signed [WIDTH-1:0] rounded;
  logic [19:0] clamped, filtered;

  // Release reset on fdiv
  always_ff @(posedge fdiv or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign fdiv_rst_n = reset_sync[1];

  // Hold the filter at the input until the first cycle after reset
  always_ff @(posedge fdiv or negedge fdiv_rst_n)
    if (!fdiv_rst_n) primed <= 1'b0;
    else             primed <= 1'b1;

  assign track = bypass || !primed;
  assign filter_in = WIDTH'({setpoint, {GUARD_BITS{1'b0}}});

  bogle_predistortion_section #(
    .WIDTH(WIDTH), .COEFFICIENT_WIDTH(COEFFICIENT_WIDTH),
    .FRACTION_BITS(COEFFICIENT_FRACTION_BITS),
    .C0(S0_C0_VALUE), .C1(S0_C1_VALUE), .C2(S0_C2_VALUE),
    .A1(S0_A1_VALUE), .A2(S0_A2_VALUE)
  ) lowpass (
    .clk(fdiv), .rst_n(fdiv_rst_n), .track(track),
    .x(filter_in), .y(lowpass_out)
  );

  bogle_predistortion_section #(
    .WIDTH(WIDTH), .COEFFICIENT_WIDTH(COEFFICIENT_WIDTH),
    .FRACTION_BITS(COEFFICIENT_FRACTION_BITS),
    .C0(S1_C0_VALUE), .C1(S1_C1_VALUE), .C2(S1_C2_VALUE),
    .A1(S1_A1_VALUE), .A2(S1_A2_VALUE)
  ) loop_inverse (
    .clk(fdiv), .rst_n(fdiv_rst_n), .track(track),
    .x(lowpass_out), .y(filter_out)
  );

  // Round to the modulator format and clamp
  assign rounded = (filter_out + WIDTH'(1 << (GUARD_BITS - 1))) >>> GUARD_BITS;

  assign clamped = rounded < $signed(WIDTH'(LOWER_LIMIT)) ? LOWER_LIMIT
                 : rounded > $signed(WIDTH'(UPPER_LIMIT)) ? UPPER_LIMIT
                 : rounded[19:0];

  always_ff @(posedge fdiv or negedge fdiv_rst_n)
    if (!fdiv_rst_n) filtered <= LOWER_LIMIT;
    else             filtered <= clamped;

  // Pass the set-point unclamped in bypass, because integer mode runs at 12.0
  assign modulator_input = track ? setpoint : filtered;

endmodule

// One second-order section, y = x + C(z)/A(z) x with C(1) = 0, so the DC gain is exactly one

module bogle_predistortion_section #(
  parameter int WIDTH = 36,
  parameter int COEFFICIENT_WIDTH = 24,
  parameter int FRACTION_BITS = 18,
  parameter int C0 = 0,
  parameter int C1 = 0,
  parameter int C2 = 0,
  parameter int A1 = 0,
  parameter int A2 = 0
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    track,
  input  logic signed [WIDTH-1:0] x,
  output logic signed [WIDTH-1:0] y
);

  localparam int SUM_WIDTH = WIDTH + COEFFICIENT_WIDTH + 3;

  logic signed [WIDTH-1:0] x1, x2, w1, w2, w;
  logic signed [SUM_WIDTH-1:0] sum;

  assign sum = SUM_WIDTH'(C0) * SUM_WIDTH'(x)
             + SUM_WIDTH'(C1) * SUM_WIDTH'(x1)
             + SUM_WIDTH'(C2) * SUM_WIDTH'(x2)
             - SUM_WIDTH'(A1) * SUM_WIDTH'(w1)
             - SUM_WIDTH'(A2) * SUM_WIDTH'(w2);

  assign w = WIDTH'((sum + SUM_WIDTH'(1 << (FRACTION_BITS - 1))) >>> FRACTION_BITS);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      x1 <= '0;
      x2 <= '0;
      w1 <= '0;
      w2 <= '0;
      y  <= '0;
    end else if (track) begin
      x1 <= x;
      x2 <= x;
      w1 <= '0;
      w2 <= '0;
      y  <= x;
    end else begin
      x1 <= x;
      x2 <= x1;
      w1 <= w;
      w2 <= w1;
      y  <= x + w;
    end

endmodule
