// Ring band search by divider count

module bogle_band_search #(
  parameter int COUNT_WIDTH = 16,
  parameter int TRIAL_CYCLES = 1024,
  parameter int SETTLE_CYCLES = 16,
  parameter int MODULUS = 15
) (
  input  logic                   fref,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic [19:0]            setpoint,       // target N, 4.16 unsigned
  input  logic [COUNT_WIDTH-1:0] divider_count,
  output logic [4:0]             band,
  output logic                   busy,
  output logic                   done
);

  // A higher band code switches in more capacitance and lowers the ring frequency.
  // A trial whose count is above the target therefore keeps its bit.

  localparam int TIMER_BITS = $clog2(TRIAL_CYCLES + SETTLE_CYCLES + 1);
  localparam int ERROR_BITS = COUNT_WIDTH + 26;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    MEASURE,
    DECIDE,
    CHOOSE
  } state_t;

  state_t                        state;
  logic [TIMER_BITS-1:0]         timer;
  logic [COUNT_WIDTH-1:0]        trial_start;
  logic [COUNT_WIDTH-1:0]        trial_edges;
  logic [4:0]                    result;
  logic [4:0]                    trial_bit;
  logic                          final_trial;
  logic                          have_fast, have_slow;
  logic signed [ERROR_BITS-1:0]  error, fast_error, slow_error;
  logic signed [ERROR_BITS-1:0]  scaled_count, scaled_target;

  // Scale both sides to units of 1/(MODULUS x 65536) of a count
  assign scaled_count = $signed(ERROR_BITS'(trial_edges)) * $signed(ERROR_BITS'(MODULUS * 65536));
  assign scaled_target = $signed(ERROR_BITS'(setpoint)) * $signed(ERROR_BITS'(TRIAL_CYCLES));
  assign error = scaled_count - scaled_target;

  always_ff @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      timer       <= '0;
      trial_start <= '0;
      trial_edges <= '0;
      result      <= '0;
      trial_bit   <= '0;
      final_trial <= 1'b0;
      have_fast   <= 1'b0;
      have_slow   <= 1'b0;
      fast_error  <= '0;
      slow_error  <= '0;
      band        <= 5'd16;
      busy        <= 1'b0;
      done        <= 1'b0;
    end else if (start) begin
      state       <= SETTLE;
      timer       <= '0;
      result      <= '0;
      trial_bit   <= 5'b10000;
      final_trial <= 1'b0;
      have_fast   <= 1'b0;
      have_slow   <= 1'b0;
      band        <= 5'b10000;
      busy        <= 1'b1;
      done        <= 1'b0;
    end else begin
      case (state)
        IDLE: ;

        // Let the count pipeline pass the band change
        SETTLE: begin
          timer <= timer + 1'b1;
          if (timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
            timer       <= '0;
            trial_start <= divider_count;
            state       <= MEASURE;
          end
        end

        // Count divider edges over the trial
        MEASURE: begin
          timer <= timer + 1'b1;
          if (timer == TIMER_BITS'(TRIAL_CYCLES - 1)) begin
            timer       <= '0;
            trial_edges <= divider_count - trial_start;
            state       <= DECIDE;
          end
        end

        // Keep or drop the bit, and record the nearest trial on each side
        DECIDE: begin
          if (error > 0) begin
            have_fast  <= 1'b1;
            fast_error <= error;
            if (!final_trial) result <= result | trial_bit;
          end else begin
            have_slow  <= 1'b1;
            slow_error <= -error;
          end
          trial_bit <= trial_bit >> 1;
          state     <= CHOOSE;
        end

        // Try the next bit, measure band 0 if no trial was fast, or pick the nearer band
        CHOOSE: begin
          if (trial_bit != 5'd0) begin
            band  <= result | trial_bit;
            state <= SETTLE;
          end else if (!have_fast && !final_trial) begin
            final_trial <= 1'b1;
            band        <= 5'd0;
            state       <= SETTLE;
          end else begin
            if (!have_slow || !have_fast || fast_error <= slow_error) band <= result;
            else                                                     band <= result + 1'b1;
            busy  <= 1'b0;
            done  <= 1'b1;
            state <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule
