// Small top for the reset log tests

module small_top (
  input  logic        clock,         // reference
  input  logic [1:0]  address,
  output logic [15:0] read_data,     // combinational read
  output logic [3:0]  count,
  output logic        flag
);

endmodule
