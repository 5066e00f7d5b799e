// Loop-gain calibration

module bogle_calibration
  import bogle_calibration_pkg::*;
  import bogle_calibration_tables_pkg::*;
(
  input  logic                        fref,
  input  logic                        rst_n,
  input  logic                        start,
  input  logic [3:0]                  nint,
  input  logic [15:0]                 nfrac,
  input  logic [4:0]                  trim_start,
  input  logic                        high_range_start,
  input  logic signed [15:0]          phase,
  input  logic                        phase_valid,
  output logic                        busy,
  output logic                        sample_enable,
  output logic [3:0]                  setpoint_int,
  output logic [15:0]                 setpoint_frac,
  output logic [4:0]                  trim,
  output logic                        high_range,
  output logic                        done,
  output logic                        fail,
  output logic [15:0]                 fitted_gain,
  output logic [15:0]                 fitted_zero,
  output logic [COEFFICIENT_BITS-1:0] coefficients
);

  // Timing of one pair of steps, in reference cycles
  localparam int RECORD = 512;
  localparam int PERIOD = 2 * RECORD + 128;
  localparam int PAIRS = 8;
  localparam int SETTLE = 1024;
  localparam int ITERATIONS = 8;
  localparam int REFIT_ITERATIONS = 4;
  localparam int SECOND_ITERATIONS = 3;
  localparam int SIMULATIONS = 10;

  // Fixed-point scales: phase in eighths with 16 (record) or 20 (model) fraction bits
  localparam logic signed [31:0] HALF = 32'sd1 <<< 19;
  localparam logic signed [31:0] EIGHTH = 32'sd1 <<< 17;
  localparam logic signed [23:0] RECORD_HALF = 24'sd1 <<< 15;
  localparam logic signed [23:0] ONE_EIGHTH = 24'sd1 <<< 16;
  localparam logic [19:0] INTEGER_OFFSET = 20'h00200;
  localparam logic [19:0] HALF_STEP = 20'h00800;
  localparam logic [19:0] LEVEL_LOW = 20'h80000;
  localparam logic [19:0] LEVEL_HIGH = 20'hBFD70;
  localparam int ONSET_LIMIT = 60;
  localparam int COEFFICIENT_LIMIT = 2 ** (COEFFICIENT_WIDTH - 1) - 1;
  localparam int GAIN_MINIMUM = NOMINAL_GAIN / 8;
  localparam int GAIN_MAXIMUM = NOMINAL_GAIN * 8;
  localparam int ZERO_HIGH = ZERO_LOW + SEGMENTS * ZERO_STEP - 1;
  localparam int ZERO_STEP_BITS = $clog2(ZERO_STEP);

  // Pump current in quarters of the unit: (10 + trim) times 0.75 or 2
  localparam int LOW_RANGE_QUARTERS = 3;
  localparam int HIGH_RANGE_QUARTERS = 8;
  localparam logic [4:0] LOWEST_CODE = 5'd2;
  localparam logic [4:0] HIGHEST_CODE = 5'd29;

  typedef enum logic [4:0] {
    IDLE, SETTLING, MEASURING, SETUP, SIMULATING, SOLVING, DIVIDE_GAIN, DIVIDE_ZERO, UPDATE,
    SCALE, TABLES, TRIM_SEARCH, TRIM_NEAREST, RESTART, OUTPUT_GAIN, COEFFICIENTS,
    FINISHED
  } state_t;

  state_t state;

  // Set-point of the run
  logic [19:0] base;
  logic [19:0] target_n;
  logic        direction_down;
  logic [15:0] base_fraction;

  // Measurement
  logic [3:0]  pair;
  logic [10:0] cycle;
  logic signed [15:0] phase_previous;
  logic signed [23:0] record_phase;
  logic [9:0]  onset;
  logic        onset_found;
  logic signed [15:0] record_sum [RECORD];
  logic [8:0]  record_index;
  logic        recording, record_down;
  logic signed [31:0] settle_drift;

  // Fit state
  logic [31:0] gain, zero;
  logic [5:0]  latency;
  logic [3:0]  iteration;
  logic [1:0]  fit_pass;
  logic [31:0] best_gain, best_zero, centre_gain, centre_zero;
  logic [5:0]  best_latency, centre_latency;
  logic signed [63:0] best_error;
  logic [1:0]  set_index;
  logic signed [31:0] set_gain [3];
  logic signed [31:0] set_input [3][3];
  logic signed [31:0] set_output [3][2];
  logic signed [31:0] set_decay [3][2];
  logic signed [31:0] mode [SIMULATIONS][3];
  logic signed [31:0] model_phase [SIMULATIONS];
  logic signed [31:0] model_input [SIMULATIONS];
  logic signed [31:0] model_start [SIMULATIONS];
  logic signed [31:0] observed [SIMULATIONS];
  logic [11:0] step_count;
  logic [3:0]  slot;
  logic signed [47:0] sum_11, sum_12, sum_22, sum_1r, sum_2r;
  logic signed [31:0] sum_1, sum_2;
  logic signed [39:0] sum_r [3];
  logic signed [63:0] sum_rr [3];
  logic signed [95:0] numerator_gain, numerator_zero, determinant;
  logic signed [31:0] update_gain, update_zero;

  // Results
  logic [31:0] gain_target, gain_out;
  logic [4:0]  trim_code, trim_reference;
  logic        range_code, range_reference, range_switched;
  logic        second_pass;
  logic [2:0]  bit_index;
  logic [31:0] table_low, table_target, table_high;
  logic [2:0]  field_index;
  logic signed [31:0] field_value;
  logic signed [COEFFICIENT_WIDTH-1:0] field [COEFFICIENT_FIELDS];

  // Shared divider
  logic        divide_start, divide_busy, divide_done, waiting;
  logic [95:0] dividend, divisor, quotient;

  bogle_calibration_divider #(.WIDTH(96)) divider (
    .clk(fref), .rst_n(rst_n), .start(divide_start),
    .dividend(dividend), .divisor(divisor), .busy(divide_busy), .quotient(quotient)
  );

  assign divide_done = waiting && !divide_start && !divide_busy;

  // Pump current of a code in quarters of the unit
  function automatic logic [8:0] weight(input logic [4:0] code, input logic high);
    return 9'(10 + code) * 9'(high ? HIGH_RANGE_QUARTERS : LOW_RANGE_QUARTERS);
  endfunction

  // Limit a fitted step to half the parameter, 32 sixty-fourths
  function automatic logic signed [31:0] limit_step(input logic [95:0] magnitude, input logic negative);
    logic signed [31:0] limited;
    limited = magnitude > 96'(32 * 256) ? 32'sd8192 : 32'(magnitude);
    return negative ? -limited : limited;
  endfunction

  // Interpolate one table at the zero
  function automatic logic signed [31:0] interpolate(input logic [4:0] column, input logic [31:0] at);
    logic [31:0] offset;
    logic [5:0]  index;
    logic signed [31:0] lower, upper;
    logic signed [63:0] slope;
    offset = at - 32'(ZERO_LOW);
    index = 6'(offset >> ZERO_STEP_BITS);
    if (index >= 6'(SEGMENTS)) index = 6'(SEGMENTS - 1);
    lower = table_entry(column, index);
    upper = table_entry(column, index + 6'd1);
    slope = 64'(upper - lower) * $signed({32'd0, offset - 32'(index) * 32'(ZERO_STEP)});
    return lower + 32'(slope >>> ZERO_STEP_BITS);
  endfunction

  function automatic logic signed [31:0] scale24(input logic signed [31:0] x, input logic signed [31:0] y);
    logic signed [63:0] product;
    product = 64'(x) * 64'(y);
    return 32'(product >>> FRACTION_BITS);
  endfunction

  function automatic logic [15:0] saturate16(input logic [63:0] value);
    return value > 64'hFFFF ? 16'hFFFF : value[15:0];
  endfunction

  function automatic logic [31:0] clamp_zero(input logic signed [32:0] value);
    if (value < 33'(ZERO_LOW)) return 32'(ZERO_LOW);
    if (value > 33'(ZERO_HIGH)) return 32'(ZERO_HIGH);
    return value[31:0];
  endfunction

  function automatic logic [31:0] clamp_gain(input logic signed [32:0] value);
    if (value < 33'(GAIN_MINIMUM)) return 32'(GAIN_MINIMUM);
    if (value > 33'(GAIN_MAXIMUM)) return 32'(GAIN_MAXIMUM);
    return value[31:0];
  endfunction

  // Step and dither schedule of the model, in eighths with 20 fraction bits
  function automatic logic signed [31:0] schedule(input int count, input int delay);
    int position;
    position = count >= PERIOD ? count - PERIOD : count;
    if (position >= delay && position < delay + RECORD) return HALF;
    if (position == delay + 2 * RECORD) return EIGHTH;
    return 32'sd0;
  endfunction

  // One table lookup a cycle, for the model sets and for the trim search
  logic [2:0]  setup_step;
  logic [4:0]  lookup_column;
  logic [31:0] lookup_zero, set_zero, set_gain_value;
  logic signed [31:0] lookup_value, held_mean;

  always_comb begin
    set_zero = set_index == 2'd2 ? zero + (zero >> 6) : zero;
    set_gain_value = set_index == 2'd1 ? gain + (gain >> 6) : gain;
    lookup_zero = state == SETUP ? set_zero : zero;
    unique case ({state == SETUP, setup_step})
      {1'b1, 3'd0}: lookup_column = DECAY1;
      {1'b1, 3'd1}: lookup_column = DECAY2;
      {1'b1, 3'd2}: lookup_column = MEAN1;
      {1'b1, 3'd3}: lookup_column = MEAN2;
      {1'b0, 3'd0}: lookup_column = GAIN_LOW;
      {1'b0, 3'd1}: lookup_column = GAIN_TARGET;
      default:      lookup_column = GAIN_HIGH;
    endcase
    if (state == COEFFICIENTS)
      lookup_column = setup_step == 3'd1 ? PAIR_C0_SLOPE + 5'(field_index) : PAIR_C0 + 5'(field_index);
    lookup_value = interpolate(lookup_column, lookup_zero);
  end

  // Set-point of the calibration
  logic [19:0] requested, upper_level, lower_level, start_level, start_base;
  logic [21:0] level_sum;
  assign requested = {nint, nfrac};

  // Place the two levels half a step either side of the target where the range allows, so the
  // step reads the tuning slope at the target and not its mean over a whole step to one side.
  // At the ends of the range the levels start at the end. Integer mode N = 12 runs at 11.99.
  assign upper_level = requested > LEVEL_HIGH - HALF_STEP ? LEVEL_HIGH : requested + HALF_STEP;
  assign lower_level = requested < LEVEL_LOW + HALF_STEP ? LEVEL_LOW : requested - HALF_STEP;
  assign start_level = nint >= 4'd12 ? LEVEL_HIGH : nint >= 4'd10 ? upper_level : lower_level;

  // Keep the modulator running at a level with a zero fraction, 1/128 toward the middle of the
  // range. With a zero fraction the accumulators stand still, so the one-cycle dither would stay
  // inside them and the lock phase would never move.
  always_comb begin
    start_base = start_level;
    if (start_level[15:0] == 16'd0)
      start_base = nint >= 4'd10 ? start_level - INTEGER_OFFSET : start_level + INTEGER_OFFSET;
  end
  assign level_sum = direction_down ? {1'b0, base, 1'b0} - 22'h01000 : {1'b0, base, 1'b0} + 22'h01000;

  // Model step in two stages, so each cycle holds one multiplier level
  // The first stage takes the pump charge of one simulation while the second integrates the
  // one before it. A simulation is read again eleven cycles later, long after both writes.
  logic [3:0]  simulation;
  logic [2:0]  candidate;
  logic [1:0]  set;
  int          delay;
  int          count;
  logic signed [31:0] input_next, error, impulse [3], increment;
  logic signed [31:0] mode_next [3];
  logic signed [63:0] phase_step;
  logic        stage_valid;
  logic [3:0]  stage_simulation;
  logic [1:0]  stage_set;
  logic signed [31:0] stage_impulse [3];

  always_comb begin
    simulation = slot;
    candidate = 3'(slot >> 1);
    set = candidate == 3'd1 ? 2'd1 : candidate == 3'd2 ? 2'd2 : 2'd0;
    delay = int'(latency) + (candidate == 3'd3 ? -1 : candidate == 3'd4 ? 1 : 0);
    count = int'(step_count) + (slot[0] ? RECORD : 0);
    input_next = model_input[simulation] + schedule(count, delay);
    error = input_next - model_phase[simulation];
    for (int i = 0; i < 3; i++)
      impulse[i] = mode[simulation][i] + scale24(set_input[set][i], error);
  end

  always_comb begin
    phase_step = 64'(set_gain[stage_set]) * 64'(stage_impulse[0])
               + 64'(set_output[stage_set][0]) * 64'(stage_impulse[1])
               + 64'(set_output[stage_set][1]) * 64'(stage_impulse[2]);
    increment = 32'(phase_step >>> FRACTION_BITS);
    mode_next[0] = stage_impulse[0];
    mode_next[1] = scale24(set_decay[stage_set][0], stage_impulse[1]);
    mode_next[2] = scale24(set_decay[stage_set][1], stage_impulse[2]);
  end

  // Residuals and differences of one record position, in eighths with 14 fraction bits
  logic signed [31:0] model_value [5];
  logic signed [31:0] data_value;
  logic signed [31:0] residual [3];
  logic signed [31:0] difference_gain, difference_zero;
  logic [8:0] position;

  always_comb begin
    position = 9'(step_count - 12'(PERIOD));
    for (int c = 0; c < 5; c++)
      model_value[c] = ((observed[2*c] - model_start[2*c] - $signed({23'd0, position}) * HALF)
                        - (observed[2*c+1] - model_start[2*c+1])) >>> 1;
    data_value = 32'(record_sum[position]) <<< 4;
    residual[0] = data_value - (model_value[0] >>> 6);
    residual[1] = data_value - (model_value[3] >>> 6);
    residual[2] = data_value - (model_value[4] >>> 6);
    difference_gain = (model_value[1] - model_value[0]) >>> 6;
    difference_zero = (model_value[2] - model_value[0]) >>> 6;
  end

  // One product of the normal equations a cycle
  logic signed [31:0] held_gain_difference, held_zero_difference;
  logic signed [31:0] held_residual [3];
  logic               accumulate_pending;
  logic signed [31:0] accumulate_a, accumulate_b;
  logic signed [63:0] accumulate_product;

  always_comb begin
    unique case (slot)
      4'd0:    begin accumulate_a = held_gain_difference; accumulate_b = held_gain_difference; end
      4'd1:    begin accumulate_a = held_gain_difference; accumulate_b = held_zero_difference; end
      4'd2:    begin accumulate_a = held_zero_difference; accumulate_b = held_zero_difference; end
      4'd3:    begin accumulate_a = held_gain_difference; accumulate_b = held_residual[0];     end
      4'd4:    begin accumulate_a = held_zero_difference; accumulate_b = held_residual[0];     end
      4'd5:    begin accumulate_a = held_residual[0];     accumulate_b = held_residual[0];     end
      4'd6:    begin accumulate_a = held_residual[1];     accumulate_b = held_residual[1];     end
      default: begin accumulate_a = held_residual[2];     accumulate_b = held_residual[2];     end
    endcase
    accumulate_product = 64'(accumulate_a) * 64'(accumulate_b);
  end

  // Centred normal equations and their 2x2 solution, one product a cycle
  logic [3:0]  solve_step;
  logic signed [63:0] multiplier_a, multiplier_b;
  logic signed [127:0] product;
  logic signed [63:0] centred_11, centred_12, centred_22, centred_1r, centred_2r;
  logic signed [63:0] centred_rr [3];
  logic signed [95:0] partial;

  always_comb begin
    unique case (solve_step)
      4'd0:    begin multiplier_a = 64'(sum_1);      multiplier_b = 64'(sum_1);      end
      4'd1:    begin multiplier_a = 64'(sum_1);      multiplier_b = 64'(sum_2);      end
      4'd2:    begin multiplier_a = 64'(sum_2);      multiplier_b = 64'(sum_2);      end
      4'd3:    begin multiplier_a = 64'(sum_1);      multiplier_b = 64'(sum_r[0]);   end
      4'd4:    begin multiplier_a = 64'(sum_2);      multiplier_b = 64'(sum_r[0]);   end
      4'd5:    begin multiplier_a = 64'(sum_r[0]);   multiplier_b = 64'(sum_r[0]);   end
      4'd6:    begin multiplier_a = 64'(sum_r[1]);   multiplier_b = 64'(sum_r[1]);   end
      4'd7:    begin multiplier_a = 64'(sum_r[2]);   multiplier_b = 64'(sum_r[2]);   end
      4'd8:    begin multiplier_a = 64'(centred_11); multiplier_b = 64'(centred_22); end
      4'd9:    begin multiplier_a = 64'(centred_12); multiplier_b = 64'(centred_12); end
      4'd10:   begin multiplier_a = 64'(centred_22); multiplier_b = 64'(centred_1r); end
      4'd11:   begin multiplier_a = 64'(centred_12); multiplier_b = 64'(centred_2r); end
      4'd12:   begin multiplier_a = 64'(centred_11); multiplier_b = 64'(centred_2r); end
      default: begin multiplier_a = 64'(centred_12); multiplier_b = 64'(centred_1r); end
    endcase
    product = 128'(multiplier_a) * 128'(multiplier_b);
  end

  // Decoded phase increment with the expected ramp removed, wrapped to -4 to +4 eighths
  logic signed [23:0] expected, phase_increment;
  logic [18:0] wrapped;

  always_comb begin
    expected = 24'({base_fraction, 3'b000});
    if (record_down) expected = direction_down ? expected - RECORD_HALF : expected + RECORD_HALF;
    wrapped = 19'({phase - phase_previous, 16'd0} - {5'd0, expected[18:0]});
    phase_increment = 24'($signed(wrapped));
  end

  logic signed [23:0] record_phase_next, record_value;
  assign record_phase_next = record_phase + phase_increment;

  // Remove the drift that the settling time saw from the phase that the onset is taken from
  // A ring that does not follow the divider drifts by its frequency error, and a drift toward
  // the step would pass for a response. The drift cancels between the records of a pair.
  logic signed [31:0] drift_rate, drift_sum, onset_phase;
  assign drift_rate = settle_drift >>> $clog2(SETTLE / 2);
  assign drift_sum = drift_rate * $signed({23'd0, record_index + 9'd1});
  assign onset_phase = 32'(record_phase_next) - drift_sum;
  assign record_value = ((record_down == direction_down) ? record_phase_next : -record_phase_next)
                        - 24'(record_index + 9'd1) * RECORD_HALF;

  // Set-point while busy
  logic [19:0] setpoint;
  logic [19:0] step_size;
  assign step_size = 20'h01000;

  always_comb begin
    setpoint = base;
    if (state == MEASURING) begin
      if (cycle < 11'(RECORD))
        setpoint = direction_down ? base - step_size : base + step_size;
      else if (cycle == 11'(2 * RECORD))
        setpoint = direction_down ? base - 20'h00400 : base + 20'h00400;
    end
  end

  assign setpoint_int = busy ? setpoint[19:16] : nint;
  assign setpoint_frac = busy ? setpoint[15:0] : nfrac;
  assign sample_enable = state == SETTLING || state == MEASURING;
  assign busy = state != IDLE && state != FINISHED;

  // Sequence
  always_ff @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      base <= 20'hA0000;
      target_n <= 20'hA0000;
      direction_down <= 1'b1;
      base_fraction <= '0;
      pair <= '0;
      cycle <= '0;
      phase_previous <= '0;
      record_phase <= '0;
      onset <= '1;
      onset_found <= 1'b0;
      record_index <= '0;
      recording <= 1'b0;
      record_down <= 1'b0;
      settle_drift <= '0;
      gain <= 32'(NOMINAL_GAIN);
      zero <= 32'(NOMINAL_ZERO);
      latency <= '0;
      iteration <= '0;
      fit_pass <= '0;
      setup_step <= '0;
      held_mean <= '0;
      best_gain <= '0;
      best_zero <= '0;
      best_latency <= '0;
      best_error <= '0;
      centre_gain <= '0;
      centre_zero <= '0;
      centre_latency <= '0;
      set_index <= '0;
      step_count <= '0;
      slot <= '0;
      trim <= '0;
      trim_code <= '0;
      trim_reference <= '0;
      high_range <= 1'b0;
      range_code <= 1'b0;
      range_reference <= 1'b0;
      range_switched <= 1'b0;
      second_pass <= 1'b0;
      bit_index <= '0;
      done <= 1'b0;
      fail <= 1'b0;
      fitted_gain <= '0;
      fitted_zero <= '0;
      coefficients <= NOMINAL_COEFFICIENTS;
      divide_start <= 1'b0;
      waiting <= 1'b0;
      dividend <= '0;
      divisor <= '1;
      field_index <= '0;
      field_value <= '0;
      for (int f = 0; f < COEFFICIENT_FIELDS; f++) field[f] <= '0;
      gain_target <= '0;
      gain_out <= '0;
      update_gain <= '0;
      update_zero <= '0;
      numerator_gain <= '0;
      numerator_zero <= '0;
      determinant <= '0;
      table_low <= '0;
      table_target <= '0;
      table_high <= '0;
    end else begin
      divide_start <= 1'b0;
      unique case (state)
        IDLE, FINISHED:
          if (start) begin
            // Step down from N of 10 or more and up below, and report N = 12 at 12
            base <= start_base;
            target_n <= nint >= 4'd12 ? 20'hC0000 : requested;
            direction_down <= nint >= 4'd10;
            trim <= trim_start;
            trim_reference <= trim_start;
            high_range <= high_range_start;
            range_code <= high_range_start;
            range_reference <= high_range_start;
            range_switched <= 1'b0;
            second_pass <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            fitted_gain <= '0;
            fitted_zero <= '0;
            coefficients <= NOMINAL_COEFFICIENTS;
            cycle <= '0;
            pair <= '0;
            onset <= '1;
            onset_found <= 1'b0;
            record_down <= 1'b0;
            settle_drift <= '0;
            state <= SETTLING;
          end

        SETTLING: begin
          base_fraction <= base[15:0];
          phase_previous <= phase;
          cycle <= cycle + 1'b1;

          // Sum the phase against the base level over the second half of the settling time
          if (cycle >= 11'(SETTLE / 2)) settle_drift <= settle_drift + 32'(phase_increment);
          if (cycle == 11'(SETTLE - 1)) begin
            cycle <= '0;
            state <= MEASURING;

            // Give up at once without a decoded phase
            if (!phase_valid) begin
              fail <= 1'b1;
              done <= 1'b1;
              state <= FINISHED;
            end
          end
        end

        MEASURING: begin
          phase_previous <= phase;
          cycle <= cycle == 11'(PERIOD - 1) ? '0 : cycle + 1'b1;

          // Open a record at each launch, after the first pair
          if (cycle == 11'd0 || cycle == 11'(RECORD)) begin
            recording <= pair != 4'd0;
            record_down <= cycle != 11'd0;
            record_index <= '0;
            record_phase <= '0;
            if (pair == 4'd1 && cycle == 11'd0)
              for (int j = 0; j < RECORD; j++) record_sum[j] <= '0;
          end else if (recording) begin
            record_phase <= record_phase_next;
            record_sum[record_index + 9'd1] <= record_sum[record_index + 9'd1] + 16'(record_value >>> 10);
            record_index <= record_index + 1'b1;
            if (record_index == 9'(RECORD - 2)) recording <= 1'b0;

            // Onset: the first cycle that the decoded phase moves by a whole eighth
            if (!record_down && !onset_found
                && ((direction_down ? -onset_phase : onset_phase) >= 32'(ONE_EIGHTH))) begin
              onset_found <= 1'b1;
              if (10'(record_index) + 10'd1 < onset) onset <= 10'(record_index) + 10'd1;
            end
          end
          if (cycle == 11'(RECORD)) onset_found <= 1'b0;

          if (cycle == 11'(PERIOD - 1)) begin
            pair <= pair + 1'b1;
            if (pair == 4'(PAIRS)) begin
              // The second pass starts from the first fit, its gain scaled to the new trim
              if (!second_pass) begin
                gain <= 32'(NOMINAL_GAIN);
                zero <= 32'(NOMINAL_ZERO);
                latency <= onset > 10'd4 ? 6'(onset - 10'd4) : 6'd0;
              end
              iteration <= '0;
              set_index <= '0;
              setup_step <= '0;
              state <= SETUP;

              // A loop that never moved within the fit's latency range cannot be fitted
              if (onset > 10'(ONSET_LIMIT)) begin
                fail <= 1'b1;
                done <= 1'b1;
                state <= FINISHED;
              end
            end
          end
        end

        // Coefficients of the three parameter sets: fitted, gain moved, zero moved
        SETUP: begin
          setup_step <= setup_step + 1'b1;
          unique case (setup_step)
            3'd0: begin
              set_gain[set_index] <= set_gain_value;
              set_input[set_index][0] <= 32'((64'(set_zero) * WEIGHT0) >>> ZERO_FRACTION_BITS);
              set_input[set_index][1] <= 32'((64'(set_zero) * WEIGHT1) >>> ZERO_FRACTION_BITS);
              set_input[set_index][2] <= 32'((64'(set_zero) * WEIGHT2) >>> ZERO_FRACTION_BITS);
              set_decay[set_index][0] <= lookup_value;
            end
            3'd1: set_decay[set_index][1] <= lookup_value;
            3'd2: held_mean <= lookup_value;
            3'd3: begin
              set_output[set_index][0] <= scale24(set_gain_value, held_mean);
              held_mean <= lookup_value;
            end
            default: begin
              set_output[set_index][1] <= scale24(set_gain_value, held_mean);
              setup_step <= '0;
              set_index <= set_index + 1'b1;
            end
          endcase
          if (set_index == 2'd2 && setup_step == 3'd4) begin
            for (int s = 0; s < SIMULATIONS; s++) begin
              mode[s][0] <= '0;
              mode[s][1] <= '0;
              mode[s][2] <= '0;
              model_phase[s] <= '0;
              model_input[s] <= '0;
            end
            sum_11 <= '0; sum_12 <= '0; sum_22 <= '0; sum_1r <= '0; sum_2r <= '0;
            sum_1 <= '0; sum_2 <= '0;
            for (int c = 0; c < 3; c++) begin
              sum_r[c] <= '0;
              sum_rr[c] <= '0;
            end
            step_count <= '0;
            slot <= '0;
            stage_valid <= 1'b0;
            accumulate_pending <= 1'b0;
            solve_step <= '0;
            state <= SIMULATING;
          end
        end

        // Ten simulations in turn, then one slot to accumulate
        SIMULATING: begin
          stage_valid <= slot < 4'(SIMULATIONS);
          if (stage_valid) begin
            model_phase[stage_simulation] <= model_phase[stage_simulation] + increment;
            for (int i = 0; i < 3; i++) mode[stage_simulation][i] <= mode_next[i];
          end
          if (slot < 4'(SIMULATIONS)) begin
            observed[simulation] <= model_phase[simulation];
            if (step_count == 12'(PERIOD)) model_start[simulation] <= model_phase[simulation];
            model_input[simulation] <= input_next;
            stage_simulation <= simulation;
            stage_set <= set;
            for (int i = 0; i < 3; i++) stage_impulse[i] <= impulse[i];
            slot <= slot + 1'b1;
          end else begin
            if (step_count >= 12'(PERIOD) && step_count < 12'(PERIOD + RECORD)) begin
              held_gain_difference <= difference_gain;
              held_zero_difference <= difference_zero;
              for (int c = 0; c < 3; c++) begin
                held_residual[c] <= residual[c];
                sum_r[c] <= sum_r[c] + 40'(residual[c]);
              end
              sum_1 <= sum_1 + difference_gain;
              sum_2 <= sum_2 + difference_zero;
              accumulate_pending <= 1'b1;
            end
            slot <= '0;
            step_count <= step_count + 1'b1;
          end

          // Accumulate the products of the last position during the first slots of the next
          if (accumulate_pending && slot < 4'd8) begin
            unique case (slot)
              4'd0:    sum_11 <= sum_11 + 48'(accumulate_product);
              4'd1:    sum_12 <= sum_12 + 48'(accumulate_product);
              4'd2:    sum_22 <= sum_22 + 48'(accumulate_product);
              4'd3:    sum_1r <= sum_1r + 48'(accumulate_product);
              4'd4:    sum_2r <= sum_2r + 48'(accumulate_product);
              4'd5:    sum_rr[0] <= sum_rr[0] + accumulate_product;
              4'd6:    sum_rr[1] <= sum_rr[1] + accumulate_product;
              default: sum_rr[2] <= sum_rr[2] + accumulate_product;
            endcase
            if (slot == 4'd7) accumulate_pending <= 1'b0;
          end
          if (step_count == 12'(PERIOD + RECORD) && slot == 4'd7) state <= SOLVING;
        end

        SOLVING: begin
          solve_step <= solve_step + 1'b1;
          unique case (solve_step)
            4'd0:  centred_11 <= 64'(sum_11) - 64'(product >>> 9);
            4'd1:  centred_12 <= 64'(sum_12) - 64'(product >>> 9);
            4'd2:  centred_22 <= 64'(sum_22) - 64'(product >>> 9);
            4'd3:  centred_1r <= 64'(sum_1r) - 64'(product >>> 9);
            4'd4:  centred_2r <= 64'(sum_2r) - 64'(product >>> 9);
            4'd5:  centred_rr[0] <= 64'(sum_rr[0]) - 64'(product >>> 9);
            4'd6:  centred_rr[1] <= 64'(sum_rr[1]) - 64'(product >>> 9);
            4'd7:  centred_rr[2] <= 64'(sum_rr[2]) - 64'(product >>> 9);
            4'd8:  partial <= 96'(product);
            4'd9:  determinant <= partial - 96'(product);
            4'd10: partial <= 96'(product);
            4'd11: numerator_gain <= partial - 96'(product);
            4'd12: partial <= 96'(product);
            default: begin
              numerator_zero <= partial - 96'(product);
              solve_step <= '0;
              state <= DIVIDE_GAIN;
            end
          endcase
        end

        // Step in units of one sixty-fourth of the parameter, with 8 fraction bits
        DIVIDE_GAIN:
          if (!waiting) begin
            dividend <= 96'(numerator_gain < 0 ? -numerator_gain : numerator_gain) <<< 8;
            divisor <= 96'(determinant);
            divide_start <= 1'b1;
            waiting <= 1'b1;
          end else if (divide_done) begin
            update_gain <= limit_step(quotient, numerator_gain < 0);
            dividend <= 96'(numerator_zero < 0 ? -numerator_zero : numerator_zero) <<< 8;
            divide_start <= 1'b1;
            state <= DIVIDE_ZERO;
          end

        DIVIDE_ZERO:
          if (divide_done) begin
            update_zero <= limit_step(quotient, numerator_zero < 0);
            waiting <= 1'b0;
            state <= UPDATE;
          end

        UPDATE: begin
          logic [31:0] gain_next, zero_next;
          logic        last, better;
          gain_next = clamp_gain($signed({1'b0, gain}) + 33'((64'(update_gain) * $signed({32'd0, gain >> 6})) >>> 8));
          zero_next = clamp_zero($signed({1'b0, zero}) + 33'((64'(update_zero) * $signed({32'd0, zero >> 6})) >>> 8));
          last = iteration == (second_pass ? 4'(SECOND_ITERATIONS - 1)
                               : fit_pass == 2'd0 ? 4'(ITERATIONS - 1) : 4'(REFIT_ITERATIONS - 1));
          better = fit_pass == 2'd0 || centred_rr[0] < best_error;
          gain <= gain_next;
          zero <= zero_next;
          iteration <= iteration + 1'b1;
          set_index <= '0;
          setup_step <= '0;
          state <= SETUP;

          // Move the latency toward the smaller residual
          if (fit_pass == 2'd0 && !last && !second_pass) begin
            if (centred_rr[1] < centred_rr[0] && centred_rr[1] <= centred_rr[2] && latency != 0)
              latency <= latency - 1'b1;
            else if (centred_rr[2] < centred_rr[0])
              latency <= latency + 1'b1;
          end

          // Refit one latency either side, because a residual is only comparable after its own fit
          if (last) begin
            iteration <= '0;
            if (better) begin
              best_gain <= gain_next;
              best_zero <= zero_next;
              best_latency <= latency;
              best_error <= centred_rr[0];
            end
            unique case (fit_pass)
              2'd0:
                if (second_pass) begin
                  state <= SCALE;
                end else begin
                  centre_gain <= gain_next;
                  centre_zero <= zero_next;
                  centre_latency <= latency;
                  if (latency != 0) latency <= latency - 1'b1;
                  fit_pass <= 2'd1;
                end
              2'd1: begin
                gain <= centre_gain;
                zero <= centre_zero;
                latency <= centre_latency + 1'b1;
                fit_pass <= 2'd2;
              end
              default: begin
                gain <= better ? gain_next : best_gain;
                zero <= better ? zero_next : best_zero;
                latency <= better ? latency : best_latency;
                fit_pass <= 2'd0;
                state <= SCALE;
              end
            endcase
          end
        end

        // Gain at the target N
        SCALE:
          if (divide_done) begin
            waiting <= 1'b0;
            gain_target <= 32'(quotient);
            setup_step <= '0;
            state <= TABLES;
          end else if (!waiting) begin
            waiting <= 1'b1;
            // The loop ran at the base and the step level, half a step from the base on average
            dividend <= 96'(gain) * 96'(level_sum);
            divisor <= 96'(target_n) <<< 1;
            divide_start <= 1'b1;
          end

        // Gains for 9.5, 10 and 10.5 MHz at the fitted zero
        TABLES: begin
          setup_step <= setup_step + 1'b1;
          unique case (setup_step)
            3'd0: table_low <= lookup_value;
            3'd1: table_target <= lookup_value;
            default: begin
              table_high <= lookup_value;
              setup_step <= '0;
              trim_code <= '0;
              range_code <= range_reference;
              range_switched <= 1'b0;
              bit_index <= 3'd4;
              state <= TRIM_SEARCH;
            end
          endcase
        end

        // Largest code whose gain stays at or below the 10 MHz gain
        TRIM_SEARCH: begin
          logic [4:0] trial;
          trial = trim_code | (5'd1 << bit_index);
          if (64'(gain_target) * 64'(weight(trial, range_code))
              <= 64'(table_target) * 64'(weight(trim_reference, range_reference)))
            trim_code <= trial;
          bit_index <= bit_index - 1'b1;
          if (bit_index == 3'd0) state <= TRIM_NEAREST;
        end

        // Nearest code, and the other range once when the code falls outside 2 to 29
        TRIM_NEAREST: begin
          logic [63:0] below, above, reference;
          logic [4:0]  chosen;
          reference = 64'(table_target) * 64'(weight(trim_reference, range_reference));
          below = 64'(gain_target) * 64'(weight(trim_code, range_code));
          above = 64'(gain_target) * 64'(weight(trim_code + 5'd1, range_code));
          chosen = trim_code;
          if (trim_code != 5'd31 && below < reference && above - reference < reference - below)
            chosen = trim_code + 1'b1;
          trim_code <= chosen;
          if (!range_switched && ((!range_code && chosen > HIGHEST_CODE) || (range_code && chosen < LOWEST_CODE))) begin
            range_code <= !range_code;
            range_switched <= 1'b1;
            trim_code <= '0;
            bit_index <= 3'd4;
            state <= TRIM_SEARCH;
          end else if (second_pass || (chosen == trim_reference && range_code == range_reference))
            state <= OUTPUT_GAIN;
          else
            state <= RESTART;
        end

        // Measure and fit again at the chosen trim, because the pump current is not
        // proportional to 10 + trim and the scaled gain would be off by a few percent
        RESTART:
          if (divide_done) begin
            waiting <= 1'b0;
            gain <= clamp_gain($signed({1'b0, quotient[31:0]}));
            trim <= trim_code;
            trim_reference <= trim_code;
            high_range <= range_code;
            range_reference <= range_code;
            second_pass <= 1'b1;
            cycle <= '0;
            pair <= '0;
            onset <= '1;
            onset_found <= 1'b0;
            record_down <= 1'b0;
            settle_drift <= '0;
            state <= SETTLING;
          end else if (!waiting) begin
            waiting <= 1'b1;
            dividend <= 96'(gain) * 96'(weight(trim_code, range_code));
            divisor <= 96'(weight(trim_reference, range_reference));
            divide_start <= 1'b1;
          end

        OUTPUT_GAIN:
          if (divide_done) begin
            waiting <= 1'b0;
            gain_out <= 32'(quotient);
            trim <= trim_code;
            high_range <= range_code;
            fitted_gain <= saturate16((64'(quotient) * 64'd102400) >> FRACTION_BITS);
            fitted_zero <= 16'((64'(zero) * 64'd1018592) >> ZERO_FRACTION_BITS);
            fail <= (trim_code == 5'd0 || trim_code == 5'd31)
                    && (quotient < 96'(table_low) || quotient > 96'(table_high));
            setup_step <= '0;
            field_index <= '0;
            state <= COEFFICIENTS;
          end else if (!waiting) begin
            waiting <= 1'b1;
            dividend <= 96'(gain_target) * 96'(weight(trim_code, range_code));
            divisor <= 96'(weight(trim_reference, range_reference));
            divide_start <= 1'b1;
          end

        // Predistortion fields at the fitted zero, moved along their slopes to the fitted gain
        COEFFICIENTS: begin
          logic signed [63:0] moved;
          logic signed [31:0] rounded;
          coefficient_t       coefficient;
          moved = (64'(lookup_value) * (64'(gain_out) - 64'(table_target))) >>> SLOPE_FRACTION_BITS;
          rounded = 32'((64'(field_value) + moved + 64'sd32) >>> (FRACTION_BITS - COEFFICIENT_FRACTION_BITS));
          coefficient = rounded > 32'(COEFFICIENT_LIMIT) ? coefficient_t'(COEFFICIENT_LIMIT)
                      : rounded < -32'(COEFFICIENT_LIMIT) ? coefficient_t'(-COEFFICIENT_LIMIT)
                      : coefficient_t'(rounded);
          setup_step <= setup_step ^ 3'd1;
          if (setup_step == 3'd0) begin
            field_value <= lookup_value;
          end else begin
            field[field_index] <= coefficient;
            field_index <= field_index + 1'b1;
            if (field_index == 3'(COEFFICIENT_FIELDS - 1)) begin
              for (int f = 0; f < COEFFICIENT_FIELDS - 1; f++)
                coefficients[f * COEFFICIENT_WIDTH +: COEFFICIENT_WIDTH] <= field[f];
              coefficients[(COEFFICIENT_FIELDS - 1) * COEFFICIENT_WIDTH +: COEFFICIENT_WIDTH] <= coefficient;
              setup_step <= '0;
              done <= 1'b1;
              state <= FINISHED;
            end
          end
        end
      endcase
    end

endmodule
