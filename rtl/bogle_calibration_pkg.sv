// Calibration constants and coefficient packing

package bogle_calibration_pkg;

  // Loaded predistortion set: zeros on the fast closed-loop pair, then the slow section
  localparam int COEFFICIENT_WIDTH = bogle_predistortion_pkg::COEFFICIENT_WIDTH;
  localparam int COEFFICIENT_FRACTION_BITS = bogle_predistortion_pkg::COEFFICIENT_FRACTION_BITS;
  localparam int COEFFICIENT_FIELDS = bogle_predistortion_pkg::LOADED_FIELDS;
  localparam int COEFFICIENT_BITS = bogle_predistortion_pkg::LOADED_BITS;

  // Field positions, counted from the least significant end, for the users that unpack the set
  /* verilator lint_off UNUSEDPARAM */
  localparam int FIELD_PAIR_C0 = bogle_predistortion_pkg::FIELD_PAIR_C0;
  localparam int FIELD_PAIR_C1 = bogle_predistortion_pkg::FIELD_PAIR_C1;
  localparam int FIELD_SLOW_C0 = bogle_predistortion_pkg::FIELD_SLOW_C0;
  localparam int FIELD_SLOW_C1 = bogle_predistortion_pkg::FIELD_SLOW_C1;
  localparam int FIELD_SLOW_A1 = bogle_predistortion_pkg::FIELD_SLOW_A1;
  localparam int FIELD_SLOW_A2 = bogle_predistortion_pkg::FIELD_SLOW_A2;
  /* verilator lint_on UNUSEDPARAM */

  typedef logic signed [COEFFICIENT_WIDTH-1:0] coefficient_t;

  function automatic coefficient_t coefficient_field(input logic [COEFFICIENT_BITS-1:0] packed_value,
                                                     input int field);
    return packed_value[field * COEFFICIENT_WIDTH +: COEFFICIENT_WIDTH];
  endfunction

  // Nominal loop, used from reset until a calibration loads its own set
  localparam logic [COEFFICIENT_BITS-1:0] NOMINAL_COEFFICIENTS = bogle_predistortion_pkg::NOMINAL_SET;

endpackage
