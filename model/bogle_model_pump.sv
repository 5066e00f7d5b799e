// PFD and charge pump model

package bogle_model_pump_pkg;

  import bogle_model_config_pkg::*;

  // Tri-state PFD with a reset pulse, and a pump whose current is (a0 + a1 trim) uA on each
  // side in each range, with a linear compliance slope in vcp
  class Pump;
    real up_a0[2], up_a1[2], up_slope;
    real down_a0[2], down_a1[2], down_slope;
    real vcp_reference;
    real reset_ps;
    real iu_scale;
    bit  up, down;
    real up_time, down_time;
    real reset_time;
    int  pairs;

    function automatic void configure(Config settings);
      iu_scale = settings.get_or("iu_scale", 1.0);
      up_a0[0] = settings.get("pump_up_a0_ua") * iu_scale;
      up_a1[0] = settings.get("pump_up_a1_ua") * iu_scale;
      up_a0[1] = settings.get("pump_up_high_a0_ua") * iu_scale;
      up_a1[1] = settings.get("pump_up_high_a1_ua") * iu_scale;
      up_slope = settings.get("pump_up_slope_per_v");
      down_a0[0] = settings.get("pump_down_a0_ua") * iu_scale;
      down_a1[0] = settings.get("pump_down_a1_ua") * iu_scale;
      down_a0[1] = settings.get("pump_down_high_a0_ua") * iu_scale;
      down_a1[1] = settings.get("pump_down_high_a1_ua") * iu_scale;
      down_slope = settings.get("pump_down_slope_per_v");
      vcp_reference = settings.get("pump_vcp_reference_v");
      reset_ps = settings.get("reset_ps");
      up = 0;
      down = 0;
      reset_time = -1.0;
      pairs = 0;
    endfunction

    function automatic real up_ua(int trim, bit high, real vcp);
      return (up_a0[high] + up_a1[high] * trim) * (1.0 + up_slope * (vcp - vcp_reference));
    endfunction

    function automatic real down_ua(int trim, bit high, real vcp);
      return (down_a0[high] + down_a1[high] * trim) * (1.0 + down_slope * (vcp - vcp_reference));
    endfunction

    // Net current into vcp, uA
    function automatic real current(int trim, bit high, real vcp, bit hold);
      if (hold) return 0.0;
      return (up ? up_ua(trim, high, vcp) : 0.0) - (down ? down_ua(trim, high, vcp) : 0.0);
    endfunction

    function automatic void reference_edge(real time_ps);
      if (up) return;
      up = 1;
      up_time = time_ps;
      if (down) reset_time = time_ps + reset_ps;
    endfunction

    function automatic void divider_edge(real time_ps);
      if (down) return;
      down = 1;
      down_time = time_ps;
      if (up) reset_time = time_ps + reset_ps;
    endfunction

    // End the pulse pair; returns the phase error, divider edge minus reference edge
    function automatic real reset();
      up = 0;
      down = 0;
      reset_time = -1.0;
      pairs++;
      return down_time - up_time;
    endfunction
  endclass

endpackage
