// Subsampler phase decoder

module bogle_phase_decoder #(
  parameter int PHASE_WIDTH = 16
) (
  input  logic                          fref,
  input  logic                          rst_n,
  input  logic [7:0]                    q,
  output logic [7:0]                    word,
  output logic [2:0]                    phase,
  output logic signed [PHASE_WIDTH-1:0] unwrapped,
  output logic                          valid
);

  logic [7:0] q_meta;
  logic [1:0] fill;
  logic [2:0] decoded;
  logic [2:0] step;

  // Pick the clean code nearest to the word
  // A word halfway between two phases decodes to the earlier one, 7 before 0
  // included, so that a sampler at its threshold gives the same rounding at every phase.
  function automatic logic [2:0] nearest_phase(input logic [7:0] sample);
    logic [7:0] code;
    int         distance [8];
    int         best_distance;
    nearest_phase = 3'd0;
    best_distance = 9;
    for (int p = 0; p < 8; p++) begin
      code = 8'h0F << p | 8'h0F >> (8 - p);
      distance[p] = $countones(sample ^ code);
      if (distance[p] < best_distance) begin
        best_distance = distance[p];
        nearest_phase = 3'(p);
      end
    end
    if (nearest_phase == 3'd0 && distance[7] == best_distance) nearest_phase = 3'd7;
  endfunction

  // Synchronise the subsampler word
  always_ff @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      q_meta <= '0;
      word   <= '0;
    end else begin
      q_meta <= q;
      word   <= q_meta;
    end

  assign decoded = nearest_phase(word);
  assign step = decoded - phase;

  // Unwrap, taking each step as the nearest of -4 to +3 eighths
  always_ff @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      fill      <= 2'd0;
      phase     <= 3'd0;
      unwrapped <= '0;
      valid     <= 1'b0;
    end else if (fill != 2'd2) begin
      fill <= fill + 2'd1;
    end else if (!valid) begin
      phase     <= decoded;
      unwrapped <= PHASE_WIDTH'(decoded);
      valid     <= 1'b1;
    end else begin
      phase     <= decoded;
      unwrapped <= unwrapped + PHASE_WIDTH'($signed(step));
    end

endmodule
