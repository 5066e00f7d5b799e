// Top without outputs

module empty_top (
  input  logic clock
);

endmodule
