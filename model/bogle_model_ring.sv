// Ring oscillator model

package bogle_model_ring_pkg;

  import bogle_model_config_pkg::*;
  import bogle_model_filter_pkg::*;

  localparam int BANDS = 32;
  localparam int ORDER = 4;
  localparam real VCTRL_RAIL_LOW = 0.0;
  localparam real VCTRL_RAIL_HIGH = 0.8;
  localparam real LOWEST_GHZ = 0.5;

  // Gauss-Legendre nodes and weights on [-1, 1]
  localparam real NODE [4] = '{0.1834346424956498, 0.5255324099163290, 0.7966664774136267, 0.9602898564975363};
  localparam real WEIGHT [4] = '{0.3626837833783620, 0.3137066458778873, 0.2223810344533745, 0.1012285362903763};

  // Phase in ring cycles, the integral of the fitted tuning curve of the band in use
  class Ring;
    real       coefficient [BANDS][ORDER];
    real       center_v;
    int        band;
    real       phase;
    LoopFilter filter;

    function automatic void configure(Config settings, LoopFilter loop_filter);
      filter = loop_filter;
      center_v = settings.get("ring_center_v");
      for (int code = 0; code < BANDS; code++)
        for (int power = 0; power < ORDER; power++)
          coefficient[code][power] = settings.get($sformatf("ring_band%0d_c%0d", code, power));
      band = 0;
      phase = 0.0;
    endfunction

    // Frequency in cycles per ps
    // The pump model has no compliance limit, so vctrl can leave the rails when the loop runs
    // open; the curve is held at the rails there, and at 0.5 GHz or more, so that the phase
    // still advances and its solver keeps a positive slope.
    function automatic real frequency(real vctrl);
      real x, sum;
      x = (vctrl < VCTRL_RAIL_LOW ? VCTRL_RAIL_LOW : vctrl > VCTRL_RAIL_HIGH ? VCTRL_RAIL_HIGH : vctrl) - center_v;
      sum = 0.0;
      for (int power = ORDER - 1; power >= 0; power--) sum = sum * x + coefficient[band][power];
      return (sum < LOWEST_GHZ ? LOWEST_GHZ : sum) * 1e-3;
    endfunction

    function automatic real frequency_after(real h);
      return frequency(filter.vctrl_after(h));
    endfunction

    // Phase gained over the next h ps with the filter's present input
    // Every interval ends at an event at most half a reference cycle away, well inside the
    // filter's fastest time constant, so eight nodes integrate it to double precision.
    function automatic real gain(real h);
      real middle, half, sum;
      if (h <= 0.0) return 0.0;
      middle = 0.5 * h;
      half = 0.5 * h;
      sum = 0.0;
      for (int i = 0; i < 4; i++)
        sum += WEIGHT[i] * (frequency_after(middle - half * NODE[i]) + frequency_after(middle + half * NODE[i]));
      return sum * half;
    endfunction

    // Time from now, at most limit, at which the phase reaches target
    function automatic real phase_time(real target, real limit);
      real low, high, h, error, step;
      low = 0.0;
      high = limit;
      h = (target - phase) / frequency_after(0.0);
      for (int iteration = 0; iteration < 40; iteration++) begin
        if (h <= low || h >= high) h = 0.5 * (low + high);
        error = phase + gain(h) - target;
        if (error > 0.0) high = h;
        else low = h;
        step = error / frequency_after(h);
        h = h - step;
        if (step < 1e-7 && step > -1e-7) break;
      end
      return h < 0.0 ? 0.0 : h > limit ? limit : h;
    endfunction
  endclass

endpackage
