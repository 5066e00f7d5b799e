// Sequential unsigned divider

module bogle_calibration_divider #(
  parameter int WIDTH = 96
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [WIDTH-1:0] dividend,
  input  logic [WIDTH-1:0] divisor,
  output logic             busy,
  output logic [WIDTH-1:0] quotient
);

  logic [WIDTH-1:0] remainder, denominator;
  logic [WIDTH:0]   trial;
  logic [$clog2(WIDTH+1)-1:0] count;

  assign trial = {remainder, quotient[WIDTH-1]} - {1'b0, denominator};

  // Shift in one quotient bit a cycle
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder   <= '0;
      denominator <= '0;
      quotient    <= '0;
      count       <= '0;
      busy        <= 1'b0;
    end else if (start) begin
      remainder   <= '0;
      denominator <= divisor;
      quotient    <= dividend;
      count       <= ($clog2(WIDTH+1))'(WIDTH);
      busy        <= 1'b1;
    end else if (busy) begin
      if (!trial[WIDTH]) remainder <= trial[WIDTH-1:0];
      else               remainder <= {remainder[WIDTH-2:0], quotient[WIDTH-1]};
      quotient <= {quotient[WIDTH-2:0], !trial[WIDTH]};
      count    <= count - 1'b1;
      busy     <= count != 1;
    end

endmodule
