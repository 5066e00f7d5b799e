// Clock gate

module bogle_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

  logic enable_latched;

  // Take the enable while the clock is low, so that no high phase is cut short
  always_latch
    if (!clk) enable_latched = enable;

  assign gated = clk && enable_latched;

endmodule
