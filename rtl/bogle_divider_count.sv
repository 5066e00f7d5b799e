// Divider edge count across to fref

module bogle_divider_count #(
  parameter int WIDTH = 16
) (
  input  logic             fdiv,
  input  logic             fref,
  input  logic             rst_n,
  output logic [WIDTH-1:0] count
);

  logic [1:0]       reset_sync;
  logic             fdiv_rst_n;
  logic [WIDTH-1:0] binary, binary_next;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_meta, gray_sync;
  logic [WIDTH-1:0] decoded;

  // Release reset on fdiv
  always_ff @(posedge fdiv or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign fdiv_rst_n = reset_sync[1];

  // Count fdiv edges and register the Gray code
  assign binary_next = binary + 1'b1;

  always_ff @(posedge fdiv or negedge fdiv_rst_n)
    if (!fdiv_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  // Synchronise into fref
  always_ff @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end

  // Convert back to binary
  always_comb
    for (int i = 0; i < WIDTH; i++)
      decoded[i] = ^(gray_sync >> i);

  always_ff @(posedge fref or negedge rst_n)
    if (!rst_n) count <= '0;
    else        count <= decoded;

endmodule
