// BOGLE real-number model
`timescale 1ps/1fs

module bogle_model;

  import bogle_model_config_pkg::*;
  import bogle_model_filter_pkg::*;
  import bogle_model_ring_pkg::*;
  import bogle_model_pump_pkg::*;
  import bogle_model_divider_pkg::*;
  import bogle_model_subsampler_pkg::*;

  typedef enum int {REFERENCE_RISE, REFERENCE_FALL, SETTLE, PFD_RESET, SUBSAMPLE, DIVIDER, PFD_REFERENCE} event_t;

  localparam real SETTLE_PS = 0.001;
  localparam real VCTRL_LOW = 0.15;
  localparam real VCTRL_HIGH = 0.5;
  localparam int  WINDOW = 64;
  localparam int  ACQUISITION_CYCLES = 1024;

  // Logic ports
  logic        fref = 1'b0;
  logic        fdiv = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  q = 8'h0F;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_address = 4'd0;
  logic [15:0] reg_write_data = 16'h0000;
  logic [15:0] reg_read_data;
  logic [3:0]  mod;
  logic [4:0]  band;
  logic [4:0]  trim;
  logic        high_range;
  logic        hold, bias_en, preset, sub_en, ready;

  // Divider output as the logic sees it, forced to a fixed clock by the force_fdiv command
  logic        fdiv_logic;
  logic        fdiv_forced = 1'b0;
  bit          forcing = 0;
  real         forced_ratio = 0.0;
  assign fdiv_logic = forcing ? fdiv_forced : fdiv;

  bogle_digital digital (
    .fref(fref), .fdiv(fdiv_logic), .rst_n(rst_n), .q(q),
    .reg_write(reg_write), .reg_address(reg_address), .reg_write_data(reg_write_data),
    .reg_read_data(reg_read_data), .mod(mod), .band(band), .trim(trim), .high_range(high_range), .hold(hold),
    .bias_en(bias_en), .preset(preset), .sub_en(sub_en), .ready(ready)
  );

  Config     settings;
  LoopFilter filter;
  Ring       ring;
  Pump       pump;
  Divider    divider;
  Subsampler subsampler;

  // Analog state seen from the logic
  bit  configured = 0;
  bit  bypass;
  int  band_in_use, trim_in_use;
  bit  high_range_in_use;
  bit  hold_in_use, preset_in_use, sample_enabled;
  real preset_v;
  real period_ps;

  // Reference edges and requests from the scenario
  longint reference_cycle = 0;
  real    next_rise, next_fall;
  real    pending_step_ps = 0.0;
  real    settle_time = -1.0;
  real    sample_time = -1.0;
  real    pfd_reference_delay = 0.0;
  real    pfd_reference_time = -1.0;

  // Checks and logging
  int     log_file;
  bit     logging = 1;
  int     violations = 0;
  int     moduli [WINDOW];
  int     modulus_count = 0;
  int     modulus_sum = 0;
  longint closed_at = 0;
  real    acquisition_low = 1.0;
  real    acquisition_high = 0.0;
  real    calibration_low = 1.0;
  real    calibration_high = 0.0;

  function automatic void violation(string text);
    violations++;
    if (violations <= 20) $display("model: ASSERTION at %.3f ns: %s", $realtime / 1000.0, text);
    $fwrite(log_file, "A %0d %s\n", reference_cycle, text);
  endfunction

  // Take the logic's outputs, or the fixed settings of a run without it
  function automatic void take_outputs();
    int  new_band, new_trim;
    bit  new_hold, new_preset;
    new_band = bypass ? int'(settings.get("bypass_band")) : int'(band);
    new_trim = bypass ? int'(settings.get("bypass_trim")) : int'(trim);
    high_range_in_use = bypass ? settings.get_or("bypass_high_range", 0.0) != 0.0 : high_range;
    new_hold = bypass ? settings.get("bypass_hold") != 0.0 : hold;
    new_preset = bypass ? 1'b0 : preset;
    if (new_band != band_in_use) begin
      if (!(new_hold && hold_in_use))
        violation($sformatf("band changed from %0d to %0d with the loop closed", band_in_use, new_band));
      band_in_use = new_band;
      ring.band = new_band;
    end
    trim_in_use = new_trim;
    if (hold_in_use && !new_hold) closed_at = reference_cycle;
    hold_in_use = new_hold;
    preset_in_use = new_preset;
    if (preset_in_use) filter.set_nodes(preset_v, preset_v, preset_v);
    filter.pump_ua = pump.current(trim_in_use, high_range_in_use, filter.vcp(), hold_in_use);
  endfunction

  // Check the modulus and its running mean
  // The mean over 64 cycles of a MASH 1-1-1 output lies within 4/64 of the mean of its input,
  // so the input range of 8.0 to 11.99 is checked with that margin.
  function automatic void check_modulus(int value);
    real mean;
    if (value < 4 || value > 15) begin
      violation($sformatf("modulus %0d outside the divider's 4 to 15", value));
      return;
    end
    if (hold_in_use) begin
      modulus_count = 0;
      modulus_sum = 0;
      return;
    end
    if (value < 5) violation($sformatf("modulus %0d below 5 with the loop closed", value));
    if (modulus_count >= WINDOW) modulus_sum -= moduli[modulus_count % WINDOW];
    moduli[modulus_count % WINDOW] = value;
    modulus_sum += value;
    modulus_count++;
    if (modulus_count >= WINDOW) begin
      mean = real'(modulus_sum) / WINDOW;
      if (mean < 8.0 - 4.0 / WINDOW || mean > 11.99 + 4.0 / WINDOW)
        violation($sformatf("modulator input near %.4f, outside 8.0 to 11.99", mean));
    end
  endfunction

  // Check vctrl and vcp against the pump's range once the loop has acquired
  // The pump model has no compliance limit, so an excursion outside 0.15 to 0.5 V is counted
  // as a failure after the first 1024 cycles of a closed loop, and only logged before.
  function automatic void check_range();
    real vctrl_now, vcp_now;
    if (hold_in_use) return;
    vctrl_now = filter.vctrl();
    vcp_now = filter.vcp();
    if (reference_cycle - closed_at < ACQUISITION_CYCLES) begin
      acquisition_low = vcp_now < acquisition_low ? vcp_now : acquisition_low;
      acquisition_high = vcp_now > acquisition_high ? vcp_now : acquisition_high;
      acquisition_low = vctrl_now < acquisition_low ? vctrl_now : acquisition_low;
      acquisition_high = vctrl_now > acquisition_high ? vctrl_now : acquisition_high;
      return;
    end
    if (sample_enabled) begin
      calibration_low = vctrl_now < calibration_low ? vctrl_now : calibration_low;
      calibration_high = vctrl_now > calibration_high ? vctrl_now : calibration_high;
    end
    if (vctrl_now < VCTRL_LOW || vctrl_now > VCTRL_HIGH)
      violation($sformatf("vctrl %.4f V outside the pump's range of 0.15 to 0.5 V", vctrl_now));
    if (vcp_now < VCTRL_LOW || vcp_now > VCTRL_HIGH)
      violation($sformatf("vcp %.4f V outside the pump's range of 0.15 to 0.5 V", vcp_now));
  endfunction

  // Set up the blocks
  initial begin
    string config_path, log_path;
    real   start_v, error_ps;
    if (!$value$plusargs("config=%s", config_path)) $fatal(1, "model: +config=FILE is required");
    if (!$value$plusargs("log=%s", log_path)) log_path = "model.log";
    settings = new();
    settings.load(config_path);
    filter = new();
    filter.configure(settings);
    ring = new();
    ring.configure(settings, filter);
    pump = new();
    pump.configure(settings);
    divider = new();
    subsampler = new();
    subsampler.configure(settings);
    log_file = $fopen(log_path, "w");
    if (log_file == 0) $fatal(1, "model: cannot write %s", log_path);

    bypass = settings.get_or("bypass_logic", 0.0) != 0.0;
    preset_v = settings.get("vpreset_v");
    period_ps = 1e6 / settings.get("fref_mhz");

    // Delay the reference edge at the PFD alone, so that in lock fdiv lags the logic's fref by it
    pfd_reference_delay = settings.get_or("pfd_reference_delay_ps", 0.0);
    if (pfd_reference_delay < 0.0 || pfd_reference_delay >= period_ps)
      $fatal(1, "model: pfd_reference_delay_ps %.3f is outside 0 to one reference period", pfd_reference_delay);
    next_rise = period_ps;
    next_fall = period_ps * 1.5;
    $display("model: DC current into vctrl %.3f nA, pump unit scaled by %.3f", filter.leak_na, pump.iu_scale);
    $fwrite(log_file, "I inflow_na %.6f\n", filter.leak_na);

    // Start from the preset, or from a given phase error and vctrl without the logic
    start_v = settings.get_or("initial_vctrl", preset_v);
    filter.set_nodes(settings.get_or("initial_c1", start_v), settings.get_or("initial_vcp", start_v), start_v);
    band_in_use = bypass ? int'(settings.get("bypass_band")) : int'(settings.get_or("initial_band", 0.0));
    ring.band = band_in_use;
    hold_in_use = 1;
    trim_in_use = 0;
    high_range_in_use = 0;
    if (bypass) begin
      error_ps = settings.get_or("initial_error_ps", 0.0);
      divider.start(int'(settings.get("bypass_modulus")), 0.0);
      ring.phase = divider.modulus - ring.gain(next_rise + error_ps);
    end else begin
      divider.start(10, 0.0);
    end
    configured = 1;
  end

  // Event loop
  initial begin
    event_t kind, chosen;
    real    other, target, gained, h, now, event_time, error_ps, delay;
    wait (configured);
    #(SETTLE_PS);
    if (!bypass) divider.start(int'(mod), 0.0);
    take_outputs();
    forever begin
      now = filter.time_ps;

      // Find the next fixed event
      other = next_rise;
      kind = REFERENCE_RISE;
      if (next_fall < other) begin other = next_fall; kind = REFERENCE_FALL; end
      if (settle_time >= 0.0 && settle_time < other) begin other = settle_time; kind = SETTLE; end
      if (pump.reset_time >= 0.0 && pump.reset_time < other) begin other = pump.reset_time; kind = PFD_RESET; end
      if (sample_time >= 0.0 && sample_time < other) begin other = sample_time; kind = SUBSAMPLE; end
      if (pfd_reference_time >= 0.0 && pfd_reference_time < other) begin
        other = pfd_reference_time;
        kind = PFD_REFERENCE;
      end

      // Solve for a divider event before it
      target = divider.target();
      gained = ring.gain(other - now);
      if (ring.phase + gained >= target) begin
        h = ring.phase_time(target, other - now);
        event_time = now + h;
        chosen = DIVIDER;
      end else begin
        event_time = other;
        chosen = kind;
      end

      // Wait for it in simulated time
      delay = event_time - $realtime;
      if (delay > 0.0) #(delay);

      // Advance the ring and the filter exactly to it
      if (chosen == DIVIDER) ring.phase = target;
      else ring.phase += gained;
      filter.advance(event_time);
      if (preset_in_use) filter.set_nodes(preset_v, preset_v, preset_v);

      case (chosen)
        REFERENCE_RISE: begin
          fref = 1'b1;
          reference_cycle++;
          if (pfd_reference_delay > 0.0) pfd_reference_time = event_time + pfd_reference_delay;
          else pump.reference_edge(event_time);
          // Take the phase at the sampling instant from the present frequency, since the
          // instant may lie before the edge and lies within tens of ps of it
          if (sample_enabled) begin
            subsampler.pending = subsampler.word(ring.phase + ring.frequency_after(0.0) * subsampler.offset_ps);
            sample_time = event_time + subsampler.delay_ps;
          end
          check_range();
          if (logging)
            $fwrite(log_file, "R %0d %.6f %.12f %.8f %.8f %0d %0d %0d %0d %0d %0d\n", reference_cycle, event_time,
                    ring.phase, filter.vctrl(), filter.vcp(), band_in_use, trim_in_use, hold_in_use,
                    divider.modulus, sample_enabled, q);
          next_rise = event_time + period_ps;
          next_fall = event_time + 0.5 * period_ps;
          settle_time = event_time + SETTLE_PS;
        end
        REFERENCE_FALL: begin
          fref = 1'b0;
          next_fall = next_rise + 0.5 * period_ps;
          settle_time = event_time + SETTLE_PS;
        end
        SETTLE: begin
          settle_time = -1.0;
          if (!fref) begin
            next_rise += pending_step_ps;
            pending_step_ps = 0.0;
          end
          if (fref) sample_enabled = bypass ? 1'b1 : sub_en;
          take_outputs();
        end
        PFD_RESET: begin
          error_ps = pump.reset();
          if (logging) $fwrite(log_file, "P %0d %.6f\n", reference_cycle, error_ps);
        end
        PFD_REFERENCE: begin
          pfd_reference_time = -1.0;
          pump.reference_edge(event_time);
        end
        SUBSAMPLE: begin
          sample_time = -1.0;
          q = subsampler.pending;
        end
        default: begin
          case (divider.pending)
            FALL: begin
              fdiv = 1'b0;
              divider.fall();
            end
            SAMPLE: begin
              divider.sample(bypass ? int'(settings.get("bypass_modulus")) : int'(mod));
              check_modulus(divider.next_modulus);

              // Keep a divider that was given an illegal modulus running
              if (divider.next_modulus < 4) divider.next_modulus = 4;
            end
            default: begin
              fdiv = 1'b1;
              divider.rise();
              pump.divider_edge(event_time);
              settle_time = event_time + SETTLE_PS;
            end
          endcase
        end
      endcase
      filter.pump_ua = pump.current(trim_in_use, high_range_in_use, filter.vcp(), hold_in_use);
    end
  end

`ifdef BOGLE_MODULATOR_VISIBLE
  // Check the modulator input of the logic itself while the MASH runs in a closed loop, and the
  // predistorted value ahead of the clamp that holds it, so that a clipped hop is seen
  always @(posedge fdiv)
    if (configured && !bypass && !hold_in_use && digital.mash_enable) begin
      if (digital.modulator_input < 20'h80000 || digital.modulator_input > 20'hBFD70)
        violation($sformatf("modulator input %.5f outside 8.0 to 11.99", digital.modulator_input / 65536.0));
      if (!digital.predistortion_filter.track &&
          (digital.predistortion_filter.rounded < 36'sh80000 || digital.predistortion_filter.rounded > 36'shBFD70))
        violation($sformatf("predistorted set-point %.5f outside 8.0 to 11.99 ahead of the clamp",
                            real'(digital.predistortion_filter.rounded) / 65536.0));
    end
`endif

  // Run the forced divider output at forced_ratio times fref, or hold it low at ratio 0
  // The first edge comes 0.3 of a reference period after the command, clear of both fref edges.
  initial begin
    wait (configured);
    forever begin
      wait (forcing && forced_ratio > 0.0);
      #(0.3 * period_ps);
      while (forcing && forced_ratio > 0.0) begin
        fdiv_forced = !fdiv_forced;
        #(0.5 * period_ps / forced_ratio);
      end
    end
  end

  // Divider edges as the logic sees them, in the simulator's own time
  always @(posedge fdiv)
    if (logging && $realtime > 0.0 && settings.get_or("log_divider_edges", 0.0) != 0.0) $fwrite(log_file, "F %.6f\n", $realtime);

  // Scenario commands, one a line
  initial begin
    string scenario_path, command, name;
    int    handle, count, address, value, cycles;
    real   amount;
    wait (configured);
    if (!$value$plusargs("scenario=%s", scenario_path)) $fatal(1, "model: +scenario=FILE is required");
    handle = $fopen(scenario_path, "r");
    if (handle == 0) $fatal(1, "model: cannot open scenario %s", scenario_path);
    forever begin
      count = $fscanf(handle, "%s", command);
      if (count != 1) command = "end";
      case (command)
        "release": begin
          @(negedge fref);
          rst_n = 1'b1;
        end
        "wait": begin
          count = $fscanf(handle, "%d", cycles);
          repeat (cycles) @(posedge fref);
        end
        "wait_ready": begin
          count = $fscanf(handle, "%d %d", cycles, value);
          @(negedge fref);
          reg_address = 4'd5;
          #(1.0);
          while (!ready && (reg_read_data & 16'(value)) == 16'h0000 && cycles > 0) begin
            @(posedge fref);
            #(1.0);
            cycles--;
          end
          #(SETTLE_PS);
          $fwrite(log_file, "M %s %0d %.6f\n", ready ? "ready" : cycles > 0 ? "ready_status" : "ready_timeout",
                  reference_cycle, $realtime);
        end
        "wait_status": begin
          count = $fscanf(handle, "%d %d", value, cycles);
          @(negedge fref);
          reg_address = 4'd5;
          #(1.0);
          while ((reg_read_data & 16'(value)) == 16'h0000 && cycles > 0) begin
            @(posedge fref);
            #(1.0);
            cycles--;
          end
          $fwrite(log_file, "M %s %0d %.6f\n", cycles > 0 ? "status" : "status_timeout", reference_cycle,
                  $realtime);
        end
        "write": begin
          count = $fscanf(handle, "%d %d", address, value);
          @(negedge fref);
          reg_write = 1'b1;
          reg_address = 4'(address);
          reg_write_data = 16'(value);
          @(negedge fref);
          reg_write = 1'b0;
          $fwrite(log_file, "W %0d %0d %0d\n", reference_cycle, address, value);
        end
        "read": begin
          count = $fscanf(handle, "%d", address);
          @(negedge fref);
          reg_address = 4'(address);
          #(1.0);
          $fwrite(log_file, "D %0d %0d %0d\n", reference_cycle, address, reg_read_data);
        end
        "step": begin
          count = $fscanf(handle, "%f", amount);
          @(negedge fref);
          pending_step_ps = amount;
          $fwrite(log_file, "M step %0d %.6f\n", reference_cycle + 1, amount);
        end
        "mark": begin
          count = $fscanf(handle, "%s", name);
          @(posedge fref);
          #(SETTLE_PS);
          $fwrite(log_file, "M %s %0d %.6f\n", name, reference_cycle, $realtime);
        end
        "force_fdiv": begin
          count = $fscanf(handle, "%f", amount);
          @(negedge fref);
          fdiv_forced = 1'b0;
          forced_ratio = amount;
          forcing = 1;
          $fwrite(log_file, "M force_fdiv %0d %.6f\n", reference_cycle, amount);
        end
        "log": begin
          count = $fscanf(handle, "%d", value);
          logging = value != 0;
        end
        default: begin
          if (command != "end") $display("model: unknown scenario command %s", command);
          $fwrite(log_file, "I acquisition_low_v %.6f\nI acquisition_high_v %.6f\n", acquisition_low,
                  acquisition_high);
          $fwrite(log_file, "I calibration_low_v %.6f\nI calibration_high_v %.6f\n", calibration_low,
                  calibration_high);
          $fwrite(log_file, "E %0d %.6f %0d %0d\n", reference_cycle, $realtime, violations, pump.pairs);
          $display("model: end at %.3f ns, %0d reference cycles, %0d assertion failures",
                   $realtime / 1000.0, reference_cycle, violations);
          $fclose(log_file);
          $finish;
        end
      endcase
    end
  end

endmodule
