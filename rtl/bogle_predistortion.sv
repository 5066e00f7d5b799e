// Set-point predistortion filter

module bogle_predistortion
  import bogle_predistortion_pkg::DATA_FRACTION_BITS, bogle_predistortion_pkg::COEFFICIENT_WIDTH;
  import bogle_predistortion_pkg::COEFFICIENT_FRACTION_BITS, bogle_predistortion_pkg::LOADED_BITS;
  import bogle_predistortion_pkg::PAIR_A1, bogle_predistortion_pkg::PAIR_A2;
  import bogle_predistortion_pkg::FIELD_PAIR_C0, bogle_predistortion_pkg::FIELD_PAIR_C1;
  import bogle_predistortion_pkg::FIELD_SLOW_C0, bogle_predistortion_pkg::FIELD_SLOW_C1;
  import bogle_predistortion_pkg::FIELD_SLOW_A1, bogle_predistortion_pkg::FIELD_SLOW_A2;
  import bogle_predistortion_pkg::NOMINAL_SET;
(
  input  logic                         fdiv,
  input  logic                         rst_n,
  input  logic                         bypass,
  // Gentle leaves out the shaping pair, so a hop follows the loop's own fast poles and never
  // overshoots its end
  input  logic                         gentle = 1'b0,
  // An instance without a calibration may leave both unconnected and keeps the nominal set
  input  logic                         load = 1'b0,
  input  logic [LOADED_BITS-1:0]       coefficients = NOMINAL_SET,
  input  logic [19:0]                  setpoint,
  output logic [19:0]                  modulator_input
);

  localparam int WIDTH = 36;
  localparam int GUARD_BITS = DATA_FRACTION_BITS - 16;
  localparam logic [19:0] LOWER_LIMIT = 20'h80000;
  localparam logic [19:0] UPPER_LIMIT = 20'hBFD70;

  logic [1:0] reset_sync;
  logic       fdiv_rst_n;
  logic       primed;
  logic [2:0] bypassed;
  logic       track, pair_track;
  logic signed [WIDTH-1:0] filter_in, pair_out, filter_out;
  logic signed [WIDTH-1:0] rounded;
  logic [19:0] clamped, filtered;
  logic [LOADED_BITS-1:0] loaded;
  logic signed [COEFFICIENT_WIDTH-1:0] pair_c0, pair_c1, pair_c2;
  logic signed [COEFFICIENT_WIDTH-1:0] slow_c0, slow_c1, slow_c2, slow_a1, slow_a2;

  // Release reset on fdiv
  always_ff @(posedge fdiv or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign fdiv_rst_n = reset_sync[1];

  // Hold the filter at the input until the first cycle after reset
  always_ff @(posedge fdiv or negedge fdiv_rst_n)
    if (!fdiv_rst_n) primed <= 1'b0;
    else             primed <= 1'b1;

  // Track for three more cycles after bypass, the depth of the two sections and the output
  // register, so that a set-point that arrives with shaping turned on is taken as the filter's
  // new rest and not shaped from the old one
  always_ff @(posedge fdiv or negedge fdiv_rst_n)
    if (!fdiv_rst_n) bypassed <= '1;
    else             bypassed <= {bypassed[1:0], bypass};

  // Take the calibrated set with the set-point that it came with
  assign loaded = load ? coefficients : NOMINAL_SET;

  assign pair_c0 = loaded[FIELD_PAIR_C0 * COEFFICIENT_WIDTH +: COEFFICIENT_WIDTH];
  assign pair_c1 = loaded[FIELD_PAIR_C1 * COEFFICIENT_WIDTH +: COEFFICIENT_WIDTH];
  assign pair_c2 = -(pair_c0 + pair_c1);
  assign slow_c0 = loaded[FIELD_SLOW_C0 * COEFFICIENT_WIDTH +: COEFFICIENT_WIDTH];
  assign slow_c1 = loaded[FIELD_SLOW_C1 * COEFFICIENT_WIDTH +: COEFFICIENT_WIDTH];
  assign slow_c2 = -(slow_c0 + slow_c1);
  assign slow_a1 = loaded[FIELD_SLOW_A1 * COEFFICIENT_WIDTH +: COEFFICIENT_WIDTH];
  assign slow_a2 = loaded[FIELD_SLOW_A2 * COEFFICIENT_WIDTH +: COEFFICIENT_WIDTH];

  assign track = bypass || |bypassed || !primed;
  assign pair_track = track || gentle;
  assign filter_in = WIDTH'({setpoint, {GUARD_BITS{1'b0}}});

  bogle_predistortion_section #(
    .WIDTH(WIDTH), .COEFFICIENT_WIDTH(COEFFICIENT_WIDTH),
    .FRACTION_BITS(COEFFICIENT_FRACTION_BITS)
  ) pair_section (
    .clk(fdiv), .rst_n(fdiv_rst_n), .track(pair_track),
    .c0(pair_c0), .c1(pair_c1), .c2(pair_c2),
    .a1(COEFFICIENT_WIDTH'(PAIR_A1)), .a2(COEFFICIENT_WIDTH'(PAIR_A2)),
    .x(filter_in), .y(pair_out)
  );

  bogle_predistortion_section #(
    .WIDTH(WIDTH), .COEFFICIENT_WIDTH(COEFFICIENT_WIDTH),
    .FRACTION_BITS(COEFFICIENT_FRACTION_BITS)
  ) slow_section (
    .clk(fdiv), .rst_n(fdiv_rst_n), .track(track),
    .c0(slow_c0), .c1(slow_c1), .c2(slow_c2), .a1(slow_a1), .a2(slow_a2),
    .x(pair_out), .y(filter_out)
  );

  // Round to the modulator format and clamp
  // The clamp is a last guard. The logic chooses gentle for a hop whose shaped path would reach it,
  // and the model asserts on the value before it.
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
  parameter int FRACTION_BITS = 18
) (
  input  logic                                clk,
  input  logic                                rst_n,
  input  logic                                track,
  input  logic signed [COEFFICIENT_WIDTH-1:0] c0,
  input  logic signed [COEFFICIENT_WIDTH-1:0] c1,
  input  logic signed [COEFFICIENT_WIDTH-1:0] c2,
  input  logic signed [COEFFICIENT_WIDTH-1:0] a1,
  input  logic signed [COEFFICIENT_WIDTH-1:0] a2,
  input  logic signed [WIDTH-1:0]             x,
  output logic signed [WIDTH-1:0]             y
);

  localparam int SUM_WIDTH = WIDTH + COEFFICIENT_WIDTH + 3;

  logic signed [WIDTH-1:0] x1, x2, w1, w2, w;
  logic signed [SUM_WIDTH-1:0] sum;

  assign sum = SUM_WIDTH'(c0) * SUM_WIDTH'(x)
             + SUM_WIDTH'(c1) * SUM_WIDTH'(x1)
             + SUM_WIDTH'(c2) * SUM_WIDTH'(x2)
             - SUM_WIDTH'(a1) * SUM_WIDTH'(w1)
             - SUM_WIDTH'(a2) * SUM_WIDTH'(w2);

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
