// BOGLE logic top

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

  import bogle_calibration_pkg::COEFFICIENT_BITS, bogle_calibration_pkg::COEFFICIENT_WIDTH;
  import bogle_calibration_pkg::COEFFICIENT_FIELDS;

  // Set-point bundle: gentle shaping, MASH on, predistortion on, fitted coefficients, N as 4.16
  localparam int BUNDLE_BITS = 24;
  localparam int GENTLE_BIT = 23;
  localparam int MASH_BIT = 22;
  localparam int SHAPED_BIT = 21;
  localparam int FITTED_BIT = 20;
  localparam logic [19:0] SEARCH_N = 20'hF0000;
  localparam logic [BUNDLE_BITS-1:0] SEARCH_BUNDLE = {4'b0000, SEARCH_N};
  localparam logic [19:0] LOWEST_N = 20'h80000;
  localparam logic [19:0] HIGHEST_N = 20'hBFD70;
  localparam logic [19:0] RESET_N = 20'hA0000;
  localparam logic [4:0] RESET_BAND = 5'd16;
  localparam logic [4:0] RESET_TRIM = 5'd21;

  // fref domain
  logic [1:0]  fref_reset_sync;
  logic        fref_rst_n;

  logic        enable, fractional, predistortion, calibrate, band_override, trim_override;
  logic [4:0]  band_value, trim_value;
  logic        high_range_value;
  logic [3:0]  nint;
  logic [15:0] nfrac;
  logic [19:0] target_n;
  logic [19:0] requested_n;

  logic        settled;
  logic        search_setpoint, band_start, band_load, lock_enable;
  logic        cal_start, cal_route, cal_abort, timed_out;
  logic [3:0]  state;

  logic [15:0] divider_count;
  logic [4:0]  search_band;
  logic        band_busy, band_done;
  logic        locked, loss_of_lock;

  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0]  word;
  logic [2:0]  phase;
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [15:0] unwrapped;
  logic        decoder_valid;
  logic [3:0]  sampled;
  logic        phase_valid;

  logic        cal_rst_n, cal_clock;
  logic        cal_busy, cal_sample_enable, cal_done, cal_fail;
  logic [3:0]  cal_setpoint_int;
  logic [15:0] cal_setpoint_frac;
  logic [4:0]  cal_trim;
  logic        cal_high_range;
  logic [15:0] fitted_gain, fitted_zero;
  logic signed [15:0] fitted_slope;
  logic [19:0] calibrated_n;
  logic [COEFFICIENT_BITS-1:0] coefficients, coefficient_slopes;
  logic signed [21:0] midpoint_offset;
  logic [COEFFICIENT_BITS-1:0] hop_coefficients, sent_coefficients;

  logic [BUNDLE_BITS-2:0] desired;
  logic [BUNDLE_BITS-1:0] sent;
  logic signed [22:0] hop, hop_size, far_end, near_end;
  logic        gentle;
  logic        request;
  logic [1:0]  acknowledge_sync;

  logic        cal_measuring;
  logic        cal_route_launch;
  logic [19:0] cal_setpoint_launch;

  // fdiv domain
  logic [1:0]  fdiv_reset_sync;
  logic        fdiv_rst_n;
  logic [1:0]  request_sync;
  logic        acknowledge;
  logic [BUNDLE_BITS-1:0] held;
  logic [COEFFICIENT_BITS-1:0] held_coefficients;
  logic [1:0]  cal_route_sync;
  logic [19:0] cal_setpoint_fdiv;
  logic        route;
  logic [19:0] setpoint;
  logic        bypass;
  logic        mash_enable;
  logic [19:0] modulator_input;

  // Release reset on fref
  always_ff @(posedge fref or negedge rst_n)
    if (!rst_n) fref_reset_sync <= 2'b00;
    else        fref_reset_sync <= {fref_reset_sync[0], 1'b1};

  assign fref_rst_n = fref_reset_sync[1];

  // Release reset on fdiv
  // The fdiv flops hold their reset values while fdiv is stopped, so mod reads 15
  // (the band-search modulus) from reset until the divider runs.
  always_ff @(posedge fdiv or negedge rst_n)
    if (!rst_n) fdiv_reset_sync <= 2'b00;
    else        fdiv_reset_sync <= {fdiv_reset_sync[0], 1'b1};

  assign fdiv_rst_n = fdiv_reset_sync[1];

  bogle_registers registers (
    .fref(fref),
    .rst_n(fref_rst_n),
    .write(reg_write),
    .address(reg_address),
    .write_data(reg_write_data),
    .read_data(reg_read_data),
    .enable(enable),
    .fractional(fractional),
    .predistortion(predistortion),
    .calibrate(calibrate),
    .band_override(band_override),
    .trim_override(trim_override),
    .band_value(band_value),
    .trim_value(trim_value),
    .high_range_value(high_range_value),
    .nint(nint),
    .nfrac(nfrac),
    .locked(locked),
    .loss_of_lock(loss_of_lock),
    .timed_out(timed_out),
    .band_done(band_done),
    .cal_done(cal_done),
    .cal_fail(cal_fail),
    .fitted_in_use(sent[SHAPED_BIT] && sent[FITTED_BIT]),
    .state(state),
    .band_in_use(band),
    .trim_in_use(trim),
    .high_range_in_use(high_range),
    .fitted_gain(fitted_gain),
    .fitted_zero(fitted_zero),
    .fitted_slope(fitted_slope)
  );

  // Hold a fractional target within the modulator's input range
  assign requested_n = {nint, nfrac};
  assign target_n = !fractional               ? {nint, 16'h0000}
                  : requested_n < LOWEST_N    ? LOWEST_N
                  : requested_n > HIGHEST_N   ? HIGHEST_N
                  : requested_n;

  bogle_sequencer sequencer (
    .fref(fref),
    .rst_n(fref_rst_n),
    .enable(enable),
    .calibrate(calibrate),
    .band_override(band_override),
    .trim_override(trim_override),
    .setpoint_settled(settled),
    .band_busy(band_busy),
    .band_done(band_done),
    .locked(locked),
    .loss_of_lock(loss_of_lock),
    .cal_busy(cal_busy),
    .cal_done(cal_done),
    .cal_fail(cal_fail),
    .bias_en(bias_en),
    .preset(preset),
    .hold(hold),
    .search_setpoint(search_setpoint),
    .band_start(band_start),
    .band_load(band_load),
    .lock_enable(lock_enable),
    .cal_start(cal_start),
    .cal_route(cal_route),
    .cal_abort(cal_abort),
    .ready(ready),
    .timed_out(timed_out),
    .state(state)
  );

  bogle_divider_count divider_counter (
    .fdiv(fdiv),
    .fref(fref),
    .rst_n(rst_n),
    .count(divider_count)
  );

  bogle_band_search band_search (
    .fref(fref),
    .rst_n(fref_rst_n),
    .start(band_start),
    .setpoint(target_n),
    .divider_count(divider_count),
    .band(search_band),
    .busy(band_busy),
    .done(band_done)
  );

  bogle_lock_detect lock_detect (
    .fref(fref),
    .rst_n(fref_rst_n),
    .enable(lock_enable),
    .divider_count(divider_count),
    .locked(locked),
    .loss_of_lock(loss_of_lock)
  );

  // Apply the band only while the loop is open
  always_ff @(posedge fref or negedge fref_rst_n)
    if (!fref_rst_n)   band <= RESET_BAND;
    else if (band_load) band <= band_override ? band_value : search_band;

  // Apply the trim and the pump range just after a rising fref edge
  always_ff @(posedge fref or negedge fref_rst_n)
    if (!fref_rst_n) begin
      trim       <= RESET_TRIM;
      high_range <= 1'b0;
    end else if (trim_override || !(cal_busy || cal_done || cal_fail)) begin
      trim       <= trim_value;
      high_range <= high_range_value;
    end else begin
      trim       <= cal_trim;
      high_range <= cal_high_range;
    end

  // Decode the subsampler word
  // The decoder's first two flops are the two-flop synchroniser for q.
  bogle_phase_decoder phase_decoder (
    .fref(fref),
    .rst_n(fref_rst_n),
    .q(q),
    .word(word),
    .phase(phase),
    .unwrapped(unwrapped),
    .valid(decoder_valid)
  );

  // Mark the decoded phases that come from a clocked subsampler
  always_ff @(posedge fref or negedge fref_rst_n)
    if (!fref_rst_n) sampled <= '0;
    else             sampled <= {sampled[2:0], sub_en};

  assign phase_valid = sampled[3] && decoder_valid;

  // Reset the calibration when the sequencer abandons it
  always_ff @(posedge fref or negedge fref_rst_n)
    if (!fref_rst_n) cal_rst_n <= 1'b0;
    else             cal_rst_n <= !cal_abort;

  // Run the calibration's clock only while it starts or works
  bogle_clock_gate calibration_clock_gate (
    .clk(fref),
    .enable(cal_start || cal_busy),
    .gated(cal_clock)
  );

  bogle_calibration calibration (
    .fref(cal_clock),
    .rst_n(cal_rst_n),
    .start(cal_start),
    .nint(target_n[19:16]),
    .nfrac(target_n[15:0]),
    .trim_start(trim),
    .high_range_start(high_range),
    .phase(unwrapped),
    .phase_valid(phase_valid),
    .busy(cal_busy),
    .sample_enable(cal_sample_enable),
    .setpoint_int(cal_setpoint_int),
    .setpoint_frac(cal_setpoint_frac),
    .trim(cal_trim),
    .high_range(cal_high_range),
    .done(cal_done),
    .fail(cal_fail),
    .fitted_gain(fitted_gain),
    .fitted_zero(fitted_zero),
    .fitted_slope(fitted_slope),
    .calibrated_n(calibrated_n),
    .coefficients(coefficients),
    .coefficient_slopes(coefficient_slopes)
  );

  // Choose the set-point for the fdiv domain
  always_comb
    if (search_setpoint) desired = SEARCH_BUNDLE[BUNDLE_BITS-2:0];
    else                 desired = {fractional, predistortion && fractional, cal_done, target_n};

  // Shape a hop gently when its shaped path could leave 8.0 to 11.99
  // Over the fitted zeros of the corners the shaped step peaks at up to 4.4 times the hop and
  // first dips by up to 0.7 of it the other way, so 4.5 and 0.75 are allowed for.
  assign hop = 23'($signed({3'b000, desired[19:0]})) - 23'($signed({3'b000, sent[19:0]}));
  assign hop_size = hop < 0 ? -hop : hop;
  assign far_end = hop < 0 ? 23'($signed({3'b000, sent[19:0]})) - (hop_size <<< 2) - (hop_size >>> 1)
                           : 23'($signed({3'b000, sent[19:0]})) + (hop_size <<< 2) + (hop_size >>> 1);
  assign near_end = hop < 0 ? 23'($signed({3'b000, sent[19:0]})) + (hop_size >>> 1) + (hop_size >>> 2)
                            : 23'($signed({3'b000, sent[19:0]})) - (hop_size >>> 1) - (hop_size >>> 2);
  assign gentle = far_end < 23'($signed({3'b000, LOWEST_N})) || far_end > 23'($signed({3'b000, HIGHEST_N}))
               || near_end < 23'($signed({3'b000, LOWEST_N})) || near_end > 23'($signed({3'b000, HIGHEST_N}));

  // Load each hop's coefficients for the loop gain at its midpoint, within a quarter of N of the
  // calibrated N, beyond which the gain's slope no longer holds
  always_comb begin
    logic signed [21:0] offset;
    offset = 22'(({2'b00, desired[19:0]} + {2'b00, sent[19:0]}) >> 1) - 22'({2'b00, calibrated_n});
    midpoint_offset = offset > 22'sd16384 ? 22'sd16384 : offset < -22'sd16384 ? -22'sd16384 : offset;
    for (int f = 0; f < COEFFICIENT_FIELDS; f++) begin
      logic signed [47:0] moved;
      moved = 48'($signed(coefficients[f * COEFFICIENT_WIDTH +: COEFFICIENT_WIDTH]))
            + ((48'($signed(coefficient_slopes[f * COEFFICIENT_WIDTH +: COEFFICIENT_WIDTH])) * 48'(midpoint_offset)) >>> 16);
      hop_coefficients[f * COEFFICIENT_WIDTH +: COEFFICIENT_WIDTH] =
        moved > 48'sd8388607 ? 24'sd8388607 : moved < -48'sd8388607 ? -24'sd8388607 : COEFFICIENT_WIDTH'(moved);
    end
  end

  // Send a changed set-point by toggle handshake, holding the data until acknowledged
  always_ff @(posedge fref or negedge fref_rst_n)
    if (!fref_rst_n) begin
      sent              <= SEARCH_BUNDLE;
      sent_coefficients <= '0;
      request           <= 1'b0;
    end else if (request == acknowledge_sync[1] && desired != sent[BUNDLE_BITS-2:0]) begin
      sent              <= {gentle, desired};
      sent_coefficients <= hop_coefficients;
      request           <= !request;
    end

  always_ff @(posedge fref or negedge fref_rst_n)
    if (!fref_rst_n) acknowledge_sync <= 2'b00;
    else             acknowledge_sync <= {acknowledge_sync[0], acknowledge};

  assign settled = request == acknowledge_sync[1] && desired == sent[BUNDLE_BITS-2:0];

  // Route the calibration set-point only while it measures
  // Ending the route before the fit turns the MASH off in integer mode long before
  // ready, so the phase step that this causes has settled when ready rises.
  assign cal_measuring = cal_route && cal_busy && cal_sample_enable;

  // Launch the calibration set-point and the subsampler enable on the falling edge
  // In lock the fdiv edge follows the rising fref edge, so the fdiv register sees
  // the launched step 1.25 ns after it changes and the latency is fixed. This path
  // is timed as a half-cycle path, not synchronised.
  // The set-point loads only while routed and then holds, because the fdiv select
  // drops two fdiv cycles after the route and the calibration's idle output (12.0 in
  // integer mode) is outside the modulator's range.
  always_ff @(negedge fref or negedge fref_rst_n)
    if (!fref_rst_n) begin
      cal_route_launch    <= 1'b0;
      cal_setpoint_launch <= RESET_N;
      sub_en              <= 1'b0;
    end else begin
      cal_route_launch <= cal_measuring;
      if (cal_measuring) cal_setpoint_launch <= {cal_setpoint_int, cal_setpoint_frac};
      sub_en           <= cal_sample_enable;
    end

  // Take the handshake set-point
  always_ff @(posedge fdiv or negedge fdiv_rst_n)
    if (!fdiv_rst_n) begin
      request_sync      <= 2'b00;
      acknowledge       <= 1'b0;
      held              <= SEARCH_BUNDLE;
      held_coefficients <= '0;
    end else begin
      request_sync <= {request_sync[0], request};
      if (request_sync[1] != acknowledge) begin
        held              <= sent;
        held_coefficients <= sent_coefficients;
        acknowledge       <= request_sync[1];
      end
    end

  // Take the calibration set-point, synchronising only its select
  always_ff @(posedge fdiv or negedge fdiv_rst_n)
    if (!fdiv_rst_n) begin
      cal_route_sync    <= 2'b00;
      cal_setpoint_fdiv <= RESET_N;
    end else begin
      cal_route_sync    <= {cal_route_sync[0], cal_route_launch};
      cal_setpoint_fdiv <= cal_setpoint_launch;
    end

  // The calibration steps through the MASH with the predistortion bypassed
  assign route = cal_route_sync[1];
  assign setpoint = route ? cal_setpoint_fdiv : held[19:0];
  assign bypass = route || !held[SHAPED_BIT];
  assign mash_enable = route || held[MASH_BIT];

  bogle_predistortion predistortion_filter (
    .fdiv(fdiv),
    .rst_n(rst_n),
    .bypass(bypass),
    .gentle(held[GENTLE_BIT]),
    .coefficients(held_coefficients),
    .load(held[FITTED_BIT]),
    .setpoint(setpoint),
    .modulator_input(modulator_input)
  );

  bogle_mash #(
    .RESET_MODULUS(4'd15)
  ) mash (
    .fdiv(fdiv),
    .rst_n(rst_n),
    .enable(mash_enable),
    .integer_part(modulator_input[19:16]),
    .fraction(modulator_input[15:0]),
    .mod(mod)
  );

endmodule
