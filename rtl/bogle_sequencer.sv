// Start-up and relock sequencer

module bogle_sequencer #(
  parameter int BIAS_CYCLES = 256,
  parameter int PRESET_CYCLES = 1024,
  parameter int PRESET_TIMEOUT = 4096,
  parameter int SEARCH_TIMEOUT = 16384,
  parameter int TARGET_CYCLES = 16,
  parameter int TARGET_TIMEOUT = 1024,
  parameter int CLOSE_CYCLES = 4,
  parameter int LOCK_TIMEOUT = 16384,
  parameter int CALIBRATION_TIMEOUT = 1048576
) (
  input  logic       fref,
  input  logic       rst_n,

  input  logic       enable,
  input  logic       calibrate,
  input  logic       band_override,
  input  logic       trim_override,
  input  logic       setpoint_settled,
  input  logic       band_busy,
  input  logic       band_done,
  input  logic       locked,
  input  logic       loss_of_lock,
  input  logic       cal_busy,
  input  logic       cal_done,
  input  logic       cal_fail,

  output logic       bias_en,
  output logic       preset,
  output logic       hold,
  output logic       search_setpoint,
  output logic       band_start,
  output logic       band_load,
  output logic       lock_enable,
  output logic       cal_start,
  output logic       cal_route,
  output logic       cal_abort,
  output logic       ready,
  output logic       timed_out,
  output logic [3:0] state
);

  localparam logic [3:0] OFF = 4'd0;
  localparam logic [3:0] BIAS = 4'd1;
  localparam logic [3:0] PRESET = 4'd2;
  localparam logic [3:0] SEARCH = 4'd3;
  localparam logic [3:0] TARGET = 4'd4;
  localparam logic [3:0] CLOSE = 4'd5;
  localparam logic [3:0] LOCK_WAIT = 4'd6;
  localparam logic [3:0] CALIBRATE = 4'd7;
  localparam logic [3:0] READY = 4'd8;
  localparam logic [3:0] CAL_FAILED = 4'd9;

  localparam int TIMER_BITS = $clog2(CALIBRATION_TIMEOUT + 1);

  logic [3:0]            next_state;
  logic [TIMER_BITS-1:0] timer;
  logic                  started;
  logic                  timeout_now;
  logic                  abort_now;
  logic                  run_calibration;
  logic                  next_preset, next_closed, next_search;

  // A trim override fixes the pump current, so the trim search is skipped
  assign run_calibration = calibrate && !trim_override;

  function automatic logic expired(input logic [TIMER_BITS-1:0] cycles, input int limit);
    return cycles >= TIMER_BITS'(limit - 1);
  endfunction

  // Choose the next state
  always_comb begin
    next_state  = state;
    timeout_now = 1'b0;
    abort_now   = 1'b0;
    if (!enable) begin
      next_state = OFF;
      abort_now  = state == CALIBRATE;
    end else
      case (state)
        OFF:
          next_state = BIAS;

        BIAS:
          if (expired(timer, BIAS_CYCLES)) next_state = PRESET;

        // Hold vctrl at the preset and wait for modulus 15
        PRESET:
          if ((expired(timer, PRESET_CYCLES) && setpoint_settled) || expired(timer, PRESET_TIMEOUT)) begin
            next_state  = band_override ? TARGET : SEARCH;
            timeout_now = !setpoint_settled;
          end

        SEARCH:
          if (started && band_done) next_state = TARGET;
          else if (expired(timer, SEARCH_TIMEOUT)) begin
            next_state  = PRESET;
            timeout_now = 1'b1;
          end

        // Send the target set-point with the loop still open
        TARGET:
          if ((expired(timer, TARGET_CYCLES) && setpoint_settled) || expired(timer, TARGET_TIMEOUT)) begin
            next_state  = CLOSE;
            timeout_now = !setpoint_settled;
          end

        // Take the preset off before the pump runs
        CLOSE:
          if (expired(timer, CLOSE_CYCLES)) next_state = LOCK_WAIT;

        LOCK_WAIT:
          if (locked) next_state = run_calibration ? CALIBRATE : READY;
          else if (expired(timer, LOCK_TIMEOUT)) begin
            next_state  = PRESET;
            timeout_now = 1'b1;
          end

        CALIBRATE:
          if (loss_of_lock) begin
            next_state = PRESET;
            abort_now  = 1'b1;
          end else if (started && !cal_busy && (cal_done || cal_fail))
            next_state = cal_fail ? CAL_FAILED : READY;
          else if (expired(timer, CALIBRATION_TIMEOUT)) begin
            next_state  = CAL_FAILED;
            timeout_now = 1'b1;
            abort_now   = 1'b1;
          end

        READY, CAL_FAILED:
          if (loss_of_lock) next_state = PRESET;

        default:
          next_state = OFF;
      endcase
  end

  // Advance the state and its timer
  // The done and fail levels of a block stay high until its start arrives, so a
  // wait counts them only once the block has shown busy or cleared them.
  always_ff @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      state   <= OFF;
      timer   <= '0;
      started <= 1'b0;
    end else begin
      state <= next_state;
      if (next_state != state) begin
        timer   <= '0;
        started <= 1'b0;
      end else begin
        if (!expired(timer, CALIBRATION_TIMEOUT)) timer <= timer + 1'b1;
        if (!band_start && !cal_start)
          case (state)
            SEARCH:    if (band_busy || !band_done) started <= 1'b1;
            CALIBRATE: if (cal_busy || (!cal_done && !cal_fail)) started <= 1'b1;
            default:   ;
          endcase
      end
    end

  // Group the states
  assign next_preset = next_state == PRESET || next_state == SEARCH || next_state == TARGET;
  assign next_closed = next_state == LOCK_WAIT || next_state == CALIBRATE || next_state == READY
                    || next_state == CAL_FAILED;
  assign next_search = next_state == OFF || next_state == BIAS || next_state == PRESET || next_state == SEARCH;

  // Register the outputs from the next state
  always_ff @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      bias_en         <= 1'b0;
      preset          <= 1'b0;
      hold            <= 1'b1;
      search_setpoint <= 1'b1;
      band_start      <= 1'b0;
      band_load       <= 1'b0;
      lock_enable     <= 1'b0;
      cal_start       <= 1'b0;
      cal_route       <= 1'b0;
      cal_abort       <= 1'b0;
      ready           <= 1'b0;
      timed_out       <= 1'b0;
    end else begin
      bias_en         <= next_state != OFF;
      preset          <= next_preset;
      hold            <= !next_closed;
      search_setpoint <= next_search;
      band_start      <= next_state == SEARCH && state != SEARCH;
      band_load       <= next_state == SEARCH || next_state == TARGET;
      lock_enable     <= next_closed;
      cal_start       <= next_state == CALIBRATE && state != CALIBRATE;
      cal_route       <= next_state == CALIBRATE;
      cal_abort       <= abort_now;
      ready           <= next_state == READY;
      timed_out       <= timeout_now;
    end

endmodule
