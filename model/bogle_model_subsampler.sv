// Subsampler model

package bogle_model_subsampler_pkg;

  import bogle_model_config_pkg::*;

  // Eight flops read the ring phases offset_ps after the reference edge and show the word
  // delay_ps after it. Phase k lags phase 0 by k eighths of a cycle and is high in the first
  // half of its own cycle.
  class Subsampler;
    real offset_ps;
    real delay_ps;
    logic [7:0] pending;

    function automatic void configure(Config settings);
      offset_ps = settings.get("offset_ps");
      delay_ps = settings.get("decision_delay_ps");
      if (delay_ps <= 0.0) $fatal(1, "model: the subsampler's decision delay must be positive");
    endfunction

    function automatic logic [7:0] word(real phase);
      logic [7:0] bits;
      real        position;
      for (int k = 0; k < 8; k++) begin
        position = phase - k / 8.0;
        position = position - $floor(position);
        bits[k] = position < 0.5;
      end
      return bits;
    endfunction
  endclass

endpackage
