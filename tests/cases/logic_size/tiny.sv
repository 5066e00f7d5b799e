// Small hierarchy of known size

module tiny_leaf (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] count_in,
  input  logic [2:0] flag_in,
  output logic [4:0] count,
  output logic [2:0] flag
);
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) count <= '0;
    else count <= count_in;

  always_ff @(posedge clk) flag <= flag_in;
endmodule

module tiny_store (
  input  logic       clk,
  input  logic       write,
  input  logic [3:0] address,
  input  logic [7:0] data_in,
  output logic [7:0] data
);
  logic [7:0] words [16];

  always_ff @(posedge clk) begin
    if (write) words[address] <= data_in;
    data <= words[address];
  end
endmodule

module tiny_top (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       write,
  input  logic       open_gate,
  input  logic [4:0] count_in,
  input  logic [2:0] flag_in,
  input  logic [3:0] address,
  input  logic [7:0] data_in,
  output logic [4:0] count_a,
  output logic [4:0] count_b,
  output logic [2:0] flag_a,
  output logic [2:0] flag_b,
  output logic [7:0] data,
  output logic       held
);
  tiny_leaf leaf_a (.clk, .rst_n, .count_in, .flag_in, .count(count_a), .flag(flag_a));
  tiny_leaf leaf_b (.clk, .rst_n, .count_in, .flag_in, .count(count_b), .flag(flag_b));
  tiny_store store (.clk, .write, .address, .data_in, .data);

  always_latch
    if (open_gate) held = count_in[0];
endmodule
