// Stand-in logic top for the model

// Register fields
//   CTRL    [0] enable, [1] fractional, [2] predistortion, [3] calibrate,
//           [4] band_override, [5] trim_override
//   BAND    [12:8] band in use, [4:0] override value
//   TRIM    [13] range in use, [12:8] trim in use, [5] range, [4:0] override value
//   STATUS  [0] locked, [1] loss_of_lock, [2] band_done, [3] cal_done, [4] cal_fail,
//           [11:8] sequencer state
// The stand-in keeps vctrl at the preset with hold high for a fixed time, then closes the
// loop on the band and trim registers. It has no band search, no calibration and no
// predistortion.
module bogle_digital (
  input  logic        fref,
  input  logic        fdiv,
  input  logic        rst_n,
  input  logic [7:0]  q,
  input  logic        reg_write,
  input  logic [3:0]  reg_address,
  input  logic [15:0] reg_write_data,
  output logic [15:0] reg_read_data,
  output logic [3:0]  mod,
  output logic [4:0]  band,
  output logic [4:0]  trim,
  output logic        high_range,
  output logic        hold,
  output logic        bias_en,
  output logic        preset,
  output logic        sub_en,
  output logic        ready
);

  localparam int PRESET_CYCLES = 512;
  localparam int LOCK_CYCLES = 2048;
  localparam logic [4:0] BAND_RESET = 5'd0;
  localparam logic [4:0] TRIM_RESET = 5'd21;

  logic [1:0]  reset_sync;
  logic        fref_rst_n;
  logic [5:0]  control;
  logic [3:0]  nint, staged_nint;
  logic [15:0] nfrac;
  logic [4:0]  band_register, trim_register;
  logic        range_register;
  logic [12:0] counter;
  logic [2:0]  state;
  logic        request_toggle;
  logic [2:0]  request_sync;
  logic [19:0] setpoint;
  logic        unused;

  // Release reset on fref
  always_ff @(posedge fref or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign fref_rst_n = reset_sync[1];

  // Registers
  always_ff @(posedge fref or negedge fref_rst_n)
    if (!fref_rst_n) begin
      control        <= 6'b001101;
      nint           <= 4'd10;
      staged_nint    <= 4'd10;
      nfrac          <= 16'h0000;
      band_register  <= BAND_RESET;
      trim_register  <= TRIM_RESET;
      range_register <= 1'b0;
      request_toggle <= 1'b0;
    end else if (reg_write) begin
      case (reg_address)
        4'd0: control <= reg_write_data[5:0];
        4'd1: staged_nint <= reg_write_data[3:0];
        4'd2: begin
          nint           <= staged_nint;
          nfrac          <= reg_write_data;
          request_toggle <= !request_toggle;
        end
        4'd3: band_register <= reg_write_data[4:0];
        4'd4: begin
          trim_register <= reg_write_data[4:0];
          range_register <= reg_write_data[5];
        end
        default: ;
      endcase
    end

  // Sequence: preset with hold high, then the closed loop
  always_ff @(posedge fref or negedge fref_rst_n)
    if (!fref_rst_n) begin
      counter <= '0;
      state   <= 3'd0;
      hold    <= 1'b1;
      preset  <= 1'b0;
      bias_en <= 1'b0;
      ready   <= 1'b0;
      band    <= BAND_RESET;
    end else begin
      counter <= counter + 1'b1;
      case (state)
        4'd0: begin
          bias_en <= 1'b1;
          preset  <= 1'b1;
          state   <= 3'd1;
          counter <= '0;
        end
        4'd1: begin
          band <= band_register;
          if (counter == 13'(PRESET_CYCLES)) begin
            preset  <= 1'b0;
            hold    <= 1'b0;
            state   <= 3'd2;
            counter <= '0;
          end
        end
        4'd2: if (counter == 13'(LOCK_CYCLES)) begin
          ready <= 1'b1;
          state <= 3'd3;
        end
        default: ;
      endcase
    end

  assign trim = trim_register;
  assign high_range = range_register;
  assign sub_en = 1'b0;

  // Pass the set-point to fdiv by a toggle through two flops
  always_ff @(posedge fdiv or negedge rst_n)
    if (!rst_n) begin
      request_sync <= 3'b000;
      setpoint     <= {4'd10, 16'h0000};
    end else begin
      request_sync <= {request_sync[1:0], request_toggle};
      if (request_sync[2] != request_sync[1]) setpoint <= {nint, nfrac};
    end

  bogle_mash mash (
    .fdiv(fdiv),
    .rst_n(rst_n),
    .enable(control[1]),
    .integer_part(setpoint[19:16]),
    .fraction(setpoint[15:0]),
    .mod(mod)
  );

  // Register read
  always_comb
    case (reg_address)
      4'd0: reg_read_data = {10'd0, control};
      4'd1: reg_read_data = {12'd0, staged_nint};
      4'd2: reg_read_data = nfrac;
      4'd3: reg_read_data = {3'd0, band, 3'd0, band_register};
      4'd4: reg_read_data = {2'd0, high_range, trim, 2'd0, range_register, trim_register};
      4'd5: reg_read_data = {5'd0, state, 5'd0, !hold, 1'b0, ready};
      default: reg_read_data = 16'h0000;
    endcase

  assign unused = ^{q, control[0], control[3:2], control[5:4]};

endmodule
