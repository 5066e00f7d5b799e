// Register block

module bogle_registers (
  input  logic        fref,
  input  logic        rst_n,

  input  logic        write,
  input  logic [3:0]  address,
  input  logic [15:0] write_data,
  output logic [15:0] read_data,

  output logic        enable,
  output logic        fractional,
  output logic        predistortion,
  output logic        calibrate,
  output logic        band_override,
  output logic        trim_override,
  output logic [4:0]  band_value,
  output logic [4:0]  trim_value,
  output logic        high_range_value,
  output logic [3:0]  nint,
  output logic [15:0] nfrac,

  input  logic        locked,
  input  logic        loss_of_lock,
  input  logic        timed_out,
  input  logic        band_done,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        fitted_in_use,
  input  logic [3:0]  state,
  input  logic [4:0]  band_in_use,
  input  logic [4:0]  trim_in_use,
  input  logic        high_range_in_use,
  input  logic [15:0] fitted_gain,
  input  logic [15:0] fitted_zero,
  input  logic [15:0] fitted_slope
);

  // Register map
  // | Address | Register | Bits |
  // |---|---|---|
  // | 0x0 | CTRL | 0 enable, 1 fractional, 2 predistortion, 3 calibrate, 4 band_override, 5 trim_override (reset 0x000D) |
  // | 0x1 | NINT | 3:0 integer part of N, staged, writes held to 8 to 12 (reset 10) |
  // | 0x2 | NFRAC | 15:0 fraction (reset 0), whose write sends the staged NINT with it as one set-point |
  // | 0x3 | BAND | 4:0 override value (reset 16), 12:8 band in use, read only |
  // | 0x4 | TRIM | 4:0 override value and trim before calibration (reset 21), 5 pump range, 1 for twice the unit current and 0 for 0.75 of it (reset 0), 12:8 trim in use and 13 range in use, read only |
  // | 0x5 | STATUS | 0 locked, 1 loss_of_lock, 2 band_done, 3 cal_done, 4 cal_fail, 5 timed_out, 6 fitted coefficients in use, 11:8 sequencer state |
  // | 0x6 | CAL_GAIN | 15:0 fitted K / 1 MHz, 8.8 unsigned, read only |
  // | 0x7 | CAL_ZERO | 15:0 fitted fz / 1 kHz, 12.4 unsigned, read only |
  // | 0x8 | CAL_SLOPE | 15:0 fitted change of K per unit of N / 1 MHz, 8.8 signed, read only |
  //
  // STATUS bits 1 and 5 are sticky and are cleared by writing 1 to them.

  localparam logic [3:0] CTRL = 4'h0;
  localparam logic [3:0] NINT = 4'h1;
  localparam logic [3:0] NFRAC = 4'h2;
  localparam logic [3:0] BAND = 4'h3;
  localparam logic [3:0] TRIM = 4'h4;
  localparam logic [3:0] STATUS = 4'h5;
  localparam logic [3:0] CAL_GAIN = 4'h6;
  localparam logic [3:0] CAL_ZERO = 4'h7;
  localparam logic [3:0] CAL_SLOPE = 4'h8;

  logic [3:0] nint_staged;
  logic [3:0] nint_written;
  logic       loss_sticky;
  logic       timeout_sticky;

  // Hold NINT within 8 to 12
  assign nint_written = write_data[3:0] < 4'd8  ? 4'd8
                      : write_data[3:0] > 4'd12 ? 4'd12
                      : write_data[3:0];

  // Write the control registers
  always_ff @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      enable        <= 1'b1;
      fractional    <= 1'b0;
      predistortion <= 1'b1;
      calibrate     <= 1'b1;
      band_override <= 1'b0;
      trim_override <= 1'b0;
      nint_staged   <= 4'd10;
      nint          <= 4'd10;
      nfrac         <= 16'h0000;
      band_value    <= 5'd16;
      trim_value    <= 5'd21;
      high_range_value <= 1'b0;
    end else if (write) begin
      case (address)
        CTRL: begin
          enable        <= write_data[0];
          fractional    <= write_data[1];
          predistortion <= write_data[2];
          calibrate     <= write_data[3];
          band_override <= write_data[4];
          trim_override <= write_data[5];
        end
        NINT:  nint_staged <= nint_written;
        NFRAC: begin
          nint  <= nint_staged;
          nfrac <= write_data;
        end
        BAND:  band_value <= write_data[4:0];
        TRIM: begin
          trim_value       <= write_data[4:0];
          high_range_value <= write_data[5];
        end
        default: ;
      endcase
    end

  // Set the sticky flags, clear them by writing 1
  always_ff @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      loss_sticky    <= 1'b0;
      timeout_sticky <= 1'b0;
    end else begin
      if (loss_of_lock)
        loss_sticky <= 1'b1;
      else if (write && address == STATUS && write_data[1])
        loss_sticky <= 1'b0;
      if (timed_out)
        timeout_sticky <= 1'b1;
      else if (write && address == STATUS && write_data[5])
        timeout_sticky <= 1'b0;
    end

  // Read any address
  always_comb
    case (address)
      CTRL:     read_data = {10'd0, trim_override, band_override, calibrate, predistortion, fractional, enable};
      NINT:     read_data = {12'd0, nint_staged};
      NFRAC:    read_data = nfrac;
      BAND:     read_data = {3'd0, band_in_use, 3'd0, band_value};
      TRIM:     read_data = {2'd0, high_range_in_use, trim_in_use, 2'd0, high_range_value, trim_value};
      STATUS:   read_data = {4'd0, state, 1'b0, fitted_in_use, timeout_sticky, cal_fail, cal_done,
                             band_done, loss_sticky, locked};
      CAL_GAIN: read_data = fitted_gain;
      CAL_ZERO: read_data = fitted_zero;
      CAL_SLOPE: read_data = fitted_slope;
      default:  read_data = 16'h0000;
    endcase

endmodule
