// Loop filter model

package bogle_model_filter_pkg;

  import bogle_model_config_pkg::*;

  // Three nodes (C1 top, vcp, vctrl) advanced exactly in modal form. The input is piecewise
  // constant: the pump current into vcp and the DC current into vctrl.
  class LoopFilter;
    real lambda [3];
    real pump_gain [3];
    real leak_gain [3];
    real to_node [3][3];
    real from_node [3][3];
    real state [3];
    real time_ps;
    real pump_ua;
    real leak_na;

    function automatic void configure(Config settings);
      for (int mode = 0; mode < 3; mode++) begin
        lambda[mode] = settings.get($sformatf("filter_lambda%0d", mode));
        pump_gain[mode] = settings.get($sformatf("filter_pump_gain%0d", mode));
        leak_gain[mode] = settings.get($sformatf("filter_leak_gain%0d", mode));
        for (int node = 0; node < 3; node++) begin
          to_node[node][mode] = settings.get($sformatf("filter_to_node%0d_%0d", node, mode));
          from_node[mode][node] = settings.get($sformatf("filter_from_node%0d_%0d", mode, node));
        end
      end
      leak_na = settings.get("vctrl_inflow_na");
      pump_ua = 0.0;
      time_ps = 0.0;
    endfunction

    // Set every node voltage, as the preset switch does
    function automatic void set_nodes(real c1_v, real vcp_v, real vctrl_v);
      real nodes [3];
      nodes = '{c1_v, vcp_v, vctrl_v};
      for (int mode = 0; mode < 3; mode++) begin
        state[mode] = 0.0;
        for (int node = 0; node < 3; node++) state[mode] += from_node[mode][node] * nodes[node];
      end
    endfunction

    // Integral of exp(lambda t) over [0, h], exact for lambda = 0
    function automatic real ramp(int mode, real h);
      real x;
      x = lambda[mode] * h;
      if (x > -1e-6 && x < 1e-6) return h * (1.0 + 0.5 * x + x * x / 6.0);
      return ($exp(x) - 1.0) / lambda[mode];
    endfunction

    function automatic real mode_after(int mode, real h);
      return $exp(lambda[mode] * h) * state[mode]
           + ramp(mode, h) * (pump_gain[mode] * pump_ua + leak_gain[mode] * leak_na);
    endfunction

    // Node voltage h ps after time_ps with the present input
    function automatic real node_after(int node, real h);
      real sum;
      sum = 0.0;
      for (int mode = 0; mode < 3; mode++) sum += to_node[node][mode] * mode_after(mode, h);
      return sum;
    endfunction

    function automatic real vctrl_after(real h);
      return node_after(2, h);
    endfunction

    function automatic real vcp();
      return node_after(1, 0.0);
    endfunction

    function automatic real vctrl();
      return node_after(2, 0.0);
    endfunction

    function automatic void advance(real target_ps);
      real h;
      real next [3];
      h = target_ps - time_ps;
      for (int mode = 0; mode < 3; mode++) next[mode] = mode_after(mode, h);
      state = next;
      time_ps = target_ps;
    endfunction
  endclass

endpackage
