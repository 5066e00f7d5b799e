// Module that does not parse

module broken_top (
  input  logic clk,
  output logic [3:0] count
);
  always_ff @(posedge clk) count <= count +;
endmodule
