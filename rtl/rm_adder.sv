// ============================================================================
// rm_adder.sv    shared adder and restoring division step
// ============================================================================

`timescale 1ns/1ps

module rm_adder #(
  parameter int WIDTH       = 28,
  parameter int REMAINDER_W = 26
) (
  input  logic signed [WIDTH-1:0] first,
  input  logic signed [WIDTH-1:0] second,
  input  logic                    subtract,
  output logic signed [WIDTH-1:0] result,
  output logic                    quotient_bit,
  output logic [REMAINDER_W-1:0]  remainder_next
);

  // A subtraction adds the complement and one, which comes in as a carry.
  logic signed [WIDTH-1:0] carry;

  assign carry  = {{(WIDTH - 1){1'b0}}, subtract};
  assign result = first + (subtract ? ~second : second) + carry;

  // Division step: first is the trial remainder, second the divisor, both
  // below 2^(WIDTH-1). The remainder is kept when the divisor does not fit.
  assign quotient_bit   = !result[WIDTH-1];
  assign remainder_next = quotient_bit ? result[REMAINDER_W-1:0] : first[REMAINDER_W-1:0];

endmodule
