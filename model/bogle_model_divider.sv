// Multi-modulus divider model

package bogle_model_divider_pkg;

  // Each output cycle falls at half its modulus, samples the next modulus one ring cycle
  // before its end and rises after modulus ring cycles, every instant solved on the ring phase
  typedef enum int {FALL, SAMPLE, RISE} divider_event_t;

  class Divider;
    int             modulus;
    int             next_modulus;
    real            edge_phase;
    divider_event_t pending;
    int             cycles;

    function automatic void start(int first_modulus, real phase);
      modulus = first_modulus;
      next_modulus = first_modulus;
      edge_phase = phase;
      pending = FALL;
      cycles = 0;
    endfunction

    function automatic real target();
      case (pending)
        FALL:    return edge_phase + modulus / 2;
        SAMPLE:  return edge_phase + modulus - 1;
        default: return edge_phase + modulus;
      endcase
    endfunction

    function automatic void fall();
      pending = SAMPLE;
    endfunction

    function automatic void sample(int value);
      next_modulus = value;
      pending = RISE;
    endfunction

    function automatic void rise();
      edge_phase = edge_phase + modulus;
      modulus = next_modulus;
      pending = FALL;
      cycles++;
    endfunction
  endclass

endpackage
