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
  output logic signed [15:0]          fitted_slope,
  output logic [19:0]                 calibrated_n,
  output logic [COEFFICIENT_BITS-1:0] coefficients,
  output logic [COEFFICIENT_BITS-1:0] coefficient_slopes
);

  localparam int PERIOD = 2 * RECORD + GAP;
  localparam int ITERATIONS = 4;
  localparam int INDEX_FRACTION = 10;
  localparam int ONSET_LIMIT = 60;
  localparam int RELEASE_CYCLES = 4096;
  localparam int COEFFICIENT_LIMIT = 2 ** (COEFFICIENT_WIDTH - 1) - 1;

  // Levels in units of 1/65536
  localparam logic [19:0] STEP_SIZE = 20'h01000;
  localparam logic [19:0] DITHER_SIZE = 20'h00200;
  localparam logic [19:0] LEVEL_LOW = 20'h80000;
  localparam logic [19:0] LEVEL_HIGH = 20'hBFD70;
  localparam logic [19:0] LEVEL_MIDDLE = 20'hA0000;
  localparam logic [19:0] INTEGER_TOP = 20'hC0000;
  localparam logic [19:0] CENTRE_LOW = LEVEL_LOW + STEP_SIZE + 20'h00200;
  localparam logic [19:0] CENTRE_HIGH = LEVEL_HIGH - STEP_SIZE - 20'h00200;
  localparam logic [9:0]  WALK = 10'd384;

  // Expected phase increments in eighths with 13 fraction bits
  localparam logic [15:0] EXPECTED_STEP = 16'd4096;
  localparam logic [15:0] EXPECTED_DITHER = 16'd512;
  localparam logic signed [23:0] ONSET_THRESHOLD = 24'sd16384;
  localparam logic signed [23:0] FOLLOW_LIMIT = 24'sd262144;
  localparam int DRIFT_CYCLES = 64;

  // Grid search limits, in node indices with 10 fraction bits
  localparam logic [14:0] GAIN_TOP = 15'((GAIN_NODES - 1) << INDEX_FRACTION);
  localparam logic [13:0] ZERO_TOP = 14'((ZERO_NODES - 1) << INDEX_FRACTION);
  localparam logic [13:0] ZERO_START = 14'(7 << INDEX_FRACTION);

  // Pump current in quarters of the unit: (10 + trim) times 0.75 or 2
  localparam int LOW_RANGE_QUARTERS = 3;
  localparam int HIGH_RANGE_QUARTERS = 8;
  localparam logic [4:0] LOWEST_CODE = 5'd2;
  localparam logic [4:0] HIGHEST_CODE = 5'd29;

  typedef enum logic [3:0] {
    IDLE, SETTLING, MEASURING, RATIO, SEARCH, CONVERT, COMBINE, TABLES, TRIM_SEARCH, TRIM_NEAREST,
    OUTPUT_GAIN, COEFFICIENTS, RELEASE, FINISHED
  } state_t;

  state_t state;

  // Set-point of the run
  logic [19:0] requested, centre, base, target_n;
  logic        dither_down;

  // Measurement
  logic [11:0] count;
  logic [4:0]  pair;
  logic signed [15:0] phase_previous;
  logic signed [23:0] residual, onset_phase, drift;
  logic        onset_found;
  logic [2:0]  history [LATENCY];
  logic signed [27:0] sums [2][4];
  logic signed [27:0] gain_sum, first_sum, second_sum;

  // Search
  logic        side, searching_zero;
  logic [1:0]  micro;
  logic [2:0]  iteration;
  logic [3:0]  bit_index;
  logic [14:0] gain_index, gain_trial;
  logic [13:0] zero_index, zero_trial;
  logic signed [31:0] measured_sum, measured_ratio, lower_value, upper_value;
  logic [31:0] side_gain [2];
  logic [31:0] side_zero [2];
  logic [13:0] side_index [2];

  // Results
  logic [31:0] zero, gain_target, gain_out, table_low, table_target, table_high;
  logic signed [31:0] slope, slope_out;
  logic [13:0] zero_mean;
  logic [4:0]  trim_code, trim_reference;
  logic [2:0]  trim_bit;
  logic        range_code, range_reference, range_switched, second_pass;
  logic [2:0]  field_index;
  logic        failed;
  logic signed [31:0] field_value, field_slope;
  logic [19:0] weight_ratio;

  // Shared divider and multiplier
  logic        divide_start, divide_busy, divide_done, waiting;
  logic [47:0] dividend, divisor;
  logic [47:0] quotient;
  logic signed [31:0] quotient_limited;
  logic signed [31:0] multiplier_a, multiplier_b;
  logic signed [63:0] product;

  bogle_calibration_divider #(.WIDTH(48)) divider (
    .clk(fref), .rst_n(rst_n), .start(divide_start),
    .dividend(dividend), .divisor(divisor), .busy(divide_busy), .quotient(quotient)
  );

  assign divide_done = waiting && !divide_start && !divide_busy;
  assign quotient_limited = |quotient[47:31] ? 32'sh7FFFFFFF : $signed(quotient[31:0]);
  assign product = 64'(multiplier_a) * 64'(multiplier_b);

  // Pump current of a code in quarters of the unit
  function automatic logic [8:0] weight(input logic [4:0] code, input logic high);
    return 9'(10 + code) * 9'(high ? HIGH_RANGE_QUARTERS : LOW_RANGE_QUARTERS);
  endfunction

  function automatic logic signed [31:0] grid_entry(input logic ratio, input logic [4:0] gain,
                                                    input logic [3:0] zero_node_index);
    return ratio ? ratio_entry(gain, zero_node_index) : sum_entry(gain, zero_node_index);
  endfunction

  function automatic logic [15:0] saturate16(input logic [63:0] value);
    return value > 64'hFFFF ? 16'hFFFF : value[15:0];
  endfunction

  function automatic logic signed [COEFFICIENT_WIDTH-1:0] coefficient(input logic signed [63:0] value);
    if (value > 64'(COEFFICIENT_LIMIT)) return COEFFICIENT_WIDTH'(COEFFICIENT_LIMIT);
    if (value < -64'(COEFFICIENT_LIMIT)) return COEFFICIENT_WIDTH'(-COEFFICIENT_LIMIT);
    return COEFFICIENT_WIDTH'(value);
  endfunction

  // Place the levels about the target, a step inside the range at its ends, with a fraction
  // 3/512 past a multiple of 1/64. The decoded phase then walks across the eighths during a
  // record, so that its rounding averages out, which a fraction of a whole eighth would not do.
  assign requested = nint >= 4'd12 ? INTEGER_TOP : {nint, nfrac};
  assign centre = requested < CENTRE_LOW ? CENTRE_LOW : requested > CENTRE_HIGH ? CENTRE_HIGH : requested;

  // Set-point offset of a pair position: the step away, then the dither after each up pair
  logic [2:0]  offset_code;
  logic [19:0] setpoint;

  always_comb begin
    offset_code = 3'b000;
    if (state == MEASURING) begin
      if (count < 12'(RECORD)) offset_code = {1'b1, 1'b0, !pair[0]};
      else if (count == 12'(2 * RECORD) && pair[0]) offset_code = {1'b1, 1'b1, dither_down};
    end
    unique case (offset_code[1:0])
      2'b00:   setpoint = base + STEP_SIZE;
      2'b01:   setpoint = base - STEP_SIZE;
      2'b10:   setpoint = base + DITHER_SIZE;
      default: setpoint = base - DITHER_SIZE;
    endcase
    if (!offset_code[2]) setpoint = base;
  end

  assign setpoint_int = busy ? setpoint[19:16] : nint;
  assign setpoint_frac = busy ? setpoint[15:0] : nfrac;
  assign sample_enable = state == SETTLING || state == MEASURING;
  assign busy = state != IDLE && state != FINISHED;

  // Residual phase: decoded increment less the expected one, wrapped to -4 to +4 eighths
  logic [15:0] expected, expected_offset;
  logic signed [15:0] increment, raw_increment;
  logic signed [23:0] residual_next, onset_next;

  always_comb begin
    unique case (history[LATENCY-1])
      3'b100:  expected_offset = EXPECTED_STEP;
      3'b101:  expected_offset = -EXPECTED_STEP;
      3'b110:  expected_offset = EXPECTED_DITHER;
      3'b111:  expected_offset = -EXPECTED_DITHER;
      default: expected_offset = '0;
    endcase
    expected = base[15:0] + expected_offset;
    increment = $signed({16'(phase - phase_previous)} << 13) - $signed(expected);
    raw_increment = $signed({16'(phase - phase_previous)} << 13) - $signed(base[15:0]);
    residual_next = residual + 24'(increment);
    onset_next = onset_phase + 24'(raw_increment) - (drift >>> $clog2(DRIFT_CYCLES));
  end

  // Window of the present position
  logic [11:0] position;
  logic        away, in_record, end_window;
  logic [1:0]  window;

  always_comb begin
    away = count < 12'(RECORD + LATENCY);
    position = away ? count - 12'(LATENCY) : count - 12'(RECORD + LATENCY);
    in_record = count >= 12'(LATENCY) && count < 12'(2 * RECORD + LATENCY);
    end_window = position >= 12'(WINDOW3_FIRST) && position < 12'(WINDOW3_LAST);
    if (position >= 12'(WINDOW0_FIRST) && position < 12'(WINDOW0_LAST)) window = 2'd0;
    else if (position >= 12'(WINDOW1_FIRST) && position < 12'(WINDOW1_LAST)) window = 2'd1;
    else if (position >= 12'(WINDOW2_FIRST) && position < 12'(WINDOW2_LAST)) window = 2'd2;
    else window = 2'd3;
  end

  // Window sums of a side less the end window's in proportion to their lengths of 32, 128, 256 and
  // 64 cycles. A sampling instant that leads the PFD edge by part of a cycle reads the ring early by
  // that part of its frequency step, an error that stays constant from the step on.
  assign gain_sum = sums[side][0] - (sums[side][3] >>> 1);
  assign first_sum = sums[side][1] - (sums[side][3] <<< 1);
  assign second_sum = sums[side][2] - (sums[side][3] <<< 2);

  // Bilinear point of the search: the trial on the axis searched, the kept index on the other
  logic [14:0] point_gain;
  logic [13:0] point_zero;
  logic [4:0]  node_gain;
  logic [3:0]  node_zero;
  logic signed [31:0] gain_fraction, zero_fraction;

  always_comb begin
    point_gain = state == SEARCH && !searching_zero ? gain_trial : gain_index;
    point_zero = state == SEARCH && searching_zero ? zero_trial : zero_index;
    if (state == TABLES || state == COEFFICIENTS) point_zero = zero_mean;
    node_gain = point_gain[14:10];
    node_zero = point_zero[13:10];
    gain_fraction = 32'(point_gain[9:0]);
    zero_fraction = 32'(point_zero[9:0]);
  end

  // Table reads of the present step
  logic [3:0]  column;
  logic signed [31:0] column_low, column_high;
  logic signed [31:0] grid_low, grid_high;
  logic [4:0]  grid_row;

  always_comb begin
    grid_row = micro == 2'd0 ? node_gain : node_gain + 5'd1;
    grid_low = grid_entry(searching_zero, grid_row, node_zero);
    grid_high = grid_entry(searching_zero, grid_row, node_zero + 4'd1);
    unique case (state)
      TABLES:       column = micro == 2'd0 ? GAIN_LOW : micro == 2'd1 ? GAIN_TARGET : GAIN_HIGH;
      COEFFICIENTS: column = micro == 2'd0 ? PAIR_C0 + 4'(field_index) : PAIR_C0_SLOPE + 4'(field_index);
      default:      column = GAIN_LOW;
    endcase
    column_low = column_entry(column, node_zero);
    column_high = column_entry(column, node_zero + 4'd1);
  end

  // Multiplier operands
  logic signed [31:0] difference_gain, offset_from_base;
  assign difference_gain = $signed(side_gain[1]) - $signed(side_gain[0]);
  assign offset_from_base = $signed({12'd0, target_n}) - $signed({12'd0, base});

  always_comb begin
    multiplier_a = '0;
    multiplier_b = '0;
    unique case (state)
      SEARCH:
        if (micro == 2'd2) begin
          multiplier_a = gain_fraction;
          multiplier_b = upper_value - lower_value;
        end else begin
          multiplier_a = zero_fraction;
          multiplier_b = grid_high - grid_low;
        end
      CONVERT:
        if (micro == 2'd0) begin
          multiplier_a = gain_fraction;
          multiplier_b = gain_node(node_gain + 5'd1) - gain_node(node_gain);
        end else begin
          multiplier_a = zero_fraction;
          multiplier_b = zero_node(node_zero + 4'd1) - zero_node(node_zero);
        end
      COMBINE: begin
        multiplier_a = difference_gain;
        multiplier_b = offset_from_base;
      end
      TABLES: begin
        multiplier_a = zero_fraction;
        multiplier_b = column_high - column_low;
      end
      OUTPUT_GAIN: begin
        multiplier_a = micro == 2'd1 ? $signed(gain_target) : slope;
        multiplier_b = 32'(weight_ratio);
      end
      COEFFICIENTS:
        unique case (micro)
          2'd0, 2'd1: begin
            multiplier_a = zero_fraction;
            multiplier_b = column_high - column_low;
          end
          2'd2: begin
            multiplier_a = field_slope;
            multiplier_b = $signed(gain_out) - $signed(table_target);
          end
          default: begin
            multiplier_a = field_slope;
            multiplier_b = slope_out;
          end
        endcase
      default: ;
    endcase
  end

  // Sequence
  always_ff @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      base <= LEVEL_MIDDLE;
      target_n <= LEVEL_MIDDLE;
      dither_down <= 1'b1;
      count <= '0;
      pair <= '0;
      phase_previous <= '0;
      residual <= '0;
      onset_phase <= '0;
      drift <= '0;
      onset_found <= 1'b0;
      for (int i = 0; i < LATENCY; i++) history[i] <= '0;
      for (int s = 0; s < 2; s++)
        for (int w = 0; w < 4; w++) sums[s][w] <= '0;
      side <= 1'b0;
      searching_zero <= 1'b0;
      micro <= '0;
      iteration <= '0;
      bit_index <= '0;
      gain_index <= '0;
      gain_trial <= '0;
      zero_index <= ZERO_START;
      zero_trial <= '0;
      measured_sum <= '0;
      measured_ratio <= '0;
      lower_value <= '0;
      upper_value <= '0;
      for (int s = 0; s < 2; s++) begin
        side_gain[s] <= '0;
        side_zero[s] <= '0;
        side_index[s] <= '0;
      end
      zero <= '0;
      zero_mean <= '0;
      gain_target <= '0;
      gain_out <= '0;
      slope <= '0;
      slope_out <= '0;
      table_low <= '0;
      table_target <= '0;
      table_high <= '0;
      trim <= '0;
      trim_code <= '0;
      trim_reference <= '0;
      trim_bit <= '0;
      high_range <= 1'b0;
      range_code <= 1'b0;
      range_reference <= 1'b0;
      range_switched <= 1'b0;
      second_pass <= 1'b0;
      field_index <= '0;
      field_value <= '0;
      field_slope <= '0;
      weight_ratio <= '0;
      done <= 1'b0;
      fail <= 1'b0;
      failed <= 1'b0;
      fitted_gain <= '0;
      fitted_zero <= '0;
      fitted_slope <= '0;
      calibrated_n <= LEVEL_MIDDLE;
      coefficients <= NOMINAL_COEFFICIENTS;
      coefficient_slopes <= '0;
      divide_start <= 1'b0;
      waiting <= 1'b0;
      dividend <= '0;
      divisor <= '1;
    end else begin
      divide_start <= 1'b0;

      // Count the cycles since the last measurement
      if (state != IDLE && state != FINISHED && state != SETTLING && state != MEASURING && count != '1)
        count <= count + 1'b1;

      unique case (state)
        IDLE, FINISHED:
          if (start) begin
            // Step down first, then up, and dither toward the middle of the range
            base <= {centre[19:10] + 10'(centre[9:0] >= 10'd896), WALK};
            target_n <= requested;
            dither_down <= centre >= LEVEL_MIDDLE;
            trim <= trim_start;
            trim_reference <= trim_start;
            high_range <= high_range_start;
            range_reference <= high_range_start;
            range_switched <= 1'b0;
            second_pass <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            failed <= 1'b0;
            fitted_gain <= '0;
            fitted_zero <= '0;
            fitted_slope <= '0;
            coefficients <= NOMINAL_COEFFICIENTS;
            coefficient_slopes <= '0;
            count <= '0;
            state <= SETTLING;
          end

        SETTLING: begin
          phase_previous <= phase;
          count <= count + 1'b1;

          // Take the drift of the decoded phase against the base over the last cycles
          if (count == 12'(SETTLE - DRIFT_CYCLES - 1)) drift <= '0;
          else if (count >= 12'(SETTLE - DRIFT_CYCLES)) drift <= drift + 24'(raw_increment);
          if (count == 12'(SETTLE - 1)) begin
            count <= '0;
            pair <= '0;
            residual <= '0;
            onset_phase <= '0;
            onset_found <= 1'b0;
            for (int i = 0; i < LATENCY; i++) history[i] <= '0;
            for (int s = 0; s < 2; s++)
              for (int w = 0; w < 4; w++) sums[s][w] <= '0;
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
          history[0] <= offset_code;
          for (int i = 1; i < LATENCY; i++) history[i] <= history[i-1];
          residual <= residual_next;
          count <= count == 12'(PERIOD - 1) ? '0 : count + 1'b1;

          // Add the residual into the window sum of its side, away from the step less back from it
          if (in_record && end_window) begin
            if (away == pair[0]) sums[pair[0]][3] <= sums[pair[0]][3] - 28'(residual_next >>> 5);
            else                 sums[pair[0]][3] <= sums[pair[0]][3] + 28'(residual_next >>> 5);
          end else if (in_record && window != 2'd3) begin
            if (away == pair[0]) sums[pair[0]][window] <= sums[pair[0]][window] - 28'(residual_next >>> 5);
            else                 sums[pair[0]][window] <= sums[pair[0]][window] + 28'(residual_next >>> 5);
          end

          // Check that the ring starts to follow the first step within the gain window, net of its
          // drift before the step, and that it has caught up by the end of the record
          if (pair == 5'd0 && in_record && away && !onset_found) begin
            onset_phase <= onset_next;
            if (-onset_next >= ONSET_THRESHOLD) onset_found <= 1'b1;
          end
          if (pair == 5'd0 && count == 12'(RECORD + LATENCY - 1)
              && (residual_next > FOLLOW_LIMIT || residual_next < -FOLLOW_LIMIT)) begin
            failed <= 1'b1;
            count <= '0;
            state <= RELEASE;
          end

          if (count == 12'(PERIOD - 1)) begin
            pair <= pair + 1'b1;
            if (pair == 5'(PAIRS - 1)) begin
              side <= 1'b0;
              state <= RATIO;
            end
          end
          if (pair == 5'd0 && count == 12'(LATENCY + ONSET_LIMIT) && !onset_found) begin
            failed <= 1'b1;
            count <= '0;
            state <= RELEASE;
          end
        end

        // Ratio of the second zero window to the first
        RATIO:
          if (!waiting) begin
            if (first_sum <= 0 || gain_sum <= 0) begin
              failed <= 1'b1;
              state <= RELEASE;
            end else begin
              dividend <= 48'(second_sum < 0 ? 28'(-second_sum) : second_sum) << RATIO_FRACTION_BITS;
              divisor <= 48'(first_sum);
              divide_start <= 1'b1;
              waiting <= 1'b1;
            end
          end else if (divide_done) begin
            waiting <= 1'b0;
            measured_sum <= 32'(gain_sum);
            measured_ratio <= second_sum < 0 ? -quotient_limited : quotient_limited;
            gain_index <= '0;
            zero_index <= ZERO_START;
            gain_trial <= 15'd1 << 14;
            searching_zero <= 1'b0;
            bit_index <= 4'd14;
            iteration <= '0;
            micro <= '0;
            state <= SEARCH;
          end

        // Successive approximation on the gain at the present zero, then on the zero at that gain.
        // Both table values fall as their index rises.
        SEARCH: begin
          micro <= micro + 1'b1;
          unique case (micro)
            2'd0: lower_value <= grid_low + 32'(product >>> INDEX_FRACTION);
            2'd1: upper_value <= grid_low + 32'(product >>> INDEX_FRACTION);
            default: begin
              logic signed [31:0] value;
              logic [14:0] gain_next;
              logic [13:0] zero_next;
              logic        trial_kept;
              value = lower_value + 32'(product >>> INDEX_FRACTION);
              micro <= '0;
              trial_kept = value >= (searching_zero ? measured_ratio : measured_sum);
              gain_next = gain_index;
              zero_next = zero_index;
              if (!searching_zero && trial_kept && gain_trial < GAIN_TOP) gain_next = gain_trial;
              if (searching_zero && trial_kept && zero_trial < ZERO_TOP) zero_next = zero_trial;
              gain_index <= gain_next;
              zero_index <= zero_next;
              bit_index <= bit_index - 1'b1;
              gain_trial <= gain_next | (15'd1 << (bit_index - 4'd1));
              zero_trial <= zero_next | (14'd1 << (bit_index - 4'd1));
              if (bit_index == 4'd0) begin
                searching_zero <= !searching_zero;
                bit_index <= searching_zero ? 4'd14 : 4'd13;
                gain_trial <= 15'd1 << 14;
                zero_trial <= 14'd1 << 13;
                if (!searching_zero) zero_index <= '0;
                else begin
                  gain_index <= '0;
                  iteration <= iteration + 1'b1;
                  if (iteration == 3'(ITERATIONS - 1)) begin
                    gain_index <= gain_next;
                    state <= CONVERT;
                  end
                end
              end
            end
          endcase
        end

        // Gain and zero of the side from the node values
        CONVERT: begin
          micro <= micro + 1'b1;
          if (micro == 2'd0) begin
            side_gain[side] <= 32'(gain_node(node_gain)) + 32'(product >>> INDEX_FRACTION);
          end else begin
            side_zero[side] <= 32'(zero_node(node_zero)) + 32'(product >>> INDEX_FRACTION);
            side_index[side] <= zero_index;
            micro <= '0;
            side <= 1'b1;
            if (side) state <= COMBINE;
            else      state <= RATIO;
          end
        end

        // Gain at the target from the two sides, which straddle the base, and its slope against N
        COMBINE: begin
          zero <= (side_zero[0] + side_zero[1]) >> 1;
          zero_mean <= 14'((15'(side_index[0]) + 15'(side_index[1])) >> 1);
          slope <= difference_gain <<< 4;
          gain_target <= 32'(($signed({1'b0, side_gain[0]}) + $signed({1'b0, side_gain[1]})) >>> 1)
                       + 32'(product >>> 12);
          micro <= '0;
          state <= TABLES;
        end

        // Gains for 9.5, 10 and 10.5 MHz at the fitted zero
        TABLES: begin
          logic [31:0] value;
          value = 32'(column_low + 32'(product >>> INDEX_FRACTION));
          micro <= micro + 1'b1;
          unique case (micro)
            2'd0: table_low <= value;
            2'd1: table_target <= value;
            default: begin
              table_high <= value;
              micro <= '0;
              trim_code <= '0;
              range_code <= range_reference;
              range_switched <= 1'b0;
              trim_bit <= 3'd4;
              state <= TRIM_SEARCH;
            end
          endcase
        end

        // Largest code whose gain stays at or below the 10 MHz gain
        TRIM_SEARCH: begin
          logic [4:0] trial;
          trial = trim_code | (5'd1 << trim_bit);
          if (64'(gain_target) * 64'(weight(trial, range_code))
              <= 64'(table_target) * 64'(weight(trim_reference, range_reference)))
            trim_code <= trial;
          trim_bit <= trim_bit - 1'b1;
          if (trim_bit == 3'd0) state <= TRIM_NEAREST;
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
            trim_bit <= 3'd4;
            state <= TRIM_SEARCH;
          end else if (second_pass || (chosen == trim_reference && range_code == range_reference)) begin
            state <= OUTPUT_GAIN;
          end else begin
            // Measure again at the chosen trim, because the pump current is not exactly
            // proportional to 10 + trim
            trim <= chosen;
            trim_reference <= chosen;
            high_range <= range_code;
            range_reference <= range_code;
            second_pass <= 1'b1;
            count <= '0;
            state <= SETTLING;
          end
        end

        // Gain and slope at the chosen trim, scaled by the ratio of the pump weights
        OUTPUT_GAIN:
          if (!waiting) begin
            dividend <= 48'(weight(trim_code, range_code)) << 14;
            divisor <= 48'(weight(trim_reference, range_reference));
            divide_start <= 1'b1;
            waiting <= 1'b1;
            micro <= '0;
          end else if (divide_done) begin
            micro <= micro + 1'b1;
            if (micro == 2'd0) begin
              weight_ratio <= quotient[19:0];
            end else if (micro == 2'd1) begin
              gain_out <= 32'(product >>> 14);
            end else begin
              slope_out <= 32'(product >>> 14);
              waiting <= 1'b0;
              micro <= '0;
              field_index <= '0;
              trim <= trim_code;
              high_range <= range_code;
              calibrated_n <= target_n;
              fitted_gain <= saturate16((64'(gain_out) * 64'd102400) >> FRACTION_BITS);
              fitted_zero <= 16'((64'(zero) * 64'd1018592) >> ZERO_FRACTION_BITS);
              fitted_slope <= 16'((product >>> 14) * 64'sd102400 >>> FRACTION_BITS);
              failed <= (trim_code == 5'd0 || trim_code == 5'd31) && (gain_out < table_low || gain_out > table_high);
              state <= COEFFICIENTS;
            end
          end

        // Predistortion fields at the fitted zero, moved along their slopes to the fitted gain, and
        // their change per unit of N at the hop's midpoint
        COEFFICIENTS: begin
          micro <= micro + 1'b1;
          unique case (micro)
            2'd0: field_value <= column_low + 32'(product >>> INDEX_FRACTION);
            2'd1: field_slope <= column_low + 32'(product >>> INDEX_FRACTION);
            2'd2: coefficients[field_index * COEFFICIENT_WIDTH +: COEFFICIENT_WIDTH]
                    <= coefficient((64'(field_value) + (product >>> SLOPE_FRACTION_BITS) + 64'sd32)
                                   >>> (FRACTION_BITS - COEFFICIENT_FRACTION_BITS));
            default: begin
              coefficient_slopes[field_index * COEFFICIENT_WIDTH +: COEFFICIENT_WIDTH]
                <= coefficient(product >>> (SLOPE_FRACTION_BITS + FRACTION_BITS - COEFFICIENT_FRACTION_BITS));
              field_index <= field_index + 1'b1;
              if (field_index == 3'(COEFFICIENT_FIELDS - 1)) state <= RELEASE;
            end
          endcase
        end

        // Report only once the loop has had time to settle at the target after the last step
        RELEASE:
          if (count >= 12'(RELEASE_CYCLES - 1)) begin
            fail <= failed;
            done <= 1'b1;
            state <= FINISHED;
          end

        default: state <= IDLE;
      endcase
    end

endmodule
