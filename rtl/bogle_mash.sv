// MASH 1-1-1 modulator

module bogle_mash #(
  parameter logic [3:0] RESET_MODULUS = 4'd10
) (
  input  logic        fdiv,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [3:0]  integer_part,
  input  logic [15:0] fraction,
  output logic [3:0]  mod
);

  // Seed of the dither LFSR, x^9 + x^5 + 1 with a period of 511
  localparam logic [8:0] DITHER_SEED = 9'h1A5;

  logic [1:0]  reset_sync;
  logic        fdiv_rst_n;
  logic [15:0] accumulator1, accumulator2, accumulator3;
  logic [16:0] sum1, sum2, sum3;
  logic        carry2_delayed, carry3_delayed, carry3_delayed2;
  logic signed [3:0] mash_output;
  logic [8:0]  dither_state;

  // Release reset on fdiv
  always_ff @(posedge fdiv or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign fdiv_rst_n = reset_sync[1];

  // Chain the three accumulators within one cycle
  // The first accumulator takes a pseudo-random least significant bit on top of the fraction.
  // Without it a fraction such as 1/8 repeats every 16 cycles and leaves tones near -38 dBc
  // through the loop. The dither raises the mean modulus by about half of 2^-16.
  assign sum1 = {1'b0, accumulator1} + {1'b0, fraction} + {16'b0, dither_state[0]};
  assign sum2 = {1'b0, accumulator2} + {1'b0, sum1[15:0]};
  assign sum3 = {1'b0, accumulator3} + {1'b0, sum2[15:0]};

  // Cancel the first two quantisation errors
  assign mash_output = $signed({3'b000, sum1[16]})
                     + $signed({3'b000, sum2[16]}) - $signed({3'b000, carry2_delayed})
                     + $signed({3'b000, sum3[16]}) - $signed({2'b00, carry3_delayed, 1'b0})
                     + $signed({3'b000, carry3_delayed2});

  // Clear the accumulators and reseed the dither in integer mode, so fractional mode always
  // starts from the same state
  always_ff @(posedge fdiv or negedge fdiv_rst_n)
    if (!fdiv_rst_n) begin
      dither_state    <= DITHER_SEED;
      accumulator1    <= '0;
      accumulator2    <= '0;
      accumulator3    <= '0;
      carry2_delayed  <= 1'b0;
      carry3_delayed  <= 1'b0;
      carry3_delayed2 <= 1'b0;
      mod             <= RESET_MODULUS;
    end else if (!enable) begin
      dither_state    <= DITHER_SEED;
      accumulator1    <= '0;
      accumulator2    <= '0;
      accumulator3    <= '0;
      carry2_delayed  <= 1'b0;
      carry3_delayed  <= 1'b0;
      carry3_delayed2 <= 1'b0;
      mod             <= integer_part;
    end else begin
      dither_state    <= {dither_state[7:0], dither_state[8] ^ dither_state[4]};
      accumulator1    <= sum1[15:0];
      accumulator2    <= sum2[15:0];
      accumulator3    <= sum3[15:0];
      carry2_delayed  <= sum2[16];
      carry3_delayed  <= sum3[16];
      carry3_delayed2 <= carry3_delayed;
      mod             <= integer_part + mash_output;
    end

endmodule
