// ============================================================================
// tb_rm_units.sv    testbench of the shared adder and multiplier
// ============================================================================

`timescale 1ns/1ps

module tb_rm_units;

  localparam int ADDER_W     = 28;
  localparam int REMAINDER_W = 26;
  localparam int WIDTH       = 18;
  localparam int DIGITS      = WIDTH / 3;

  // Vector table written by benches/rtl.py
  `include "rtl_unit_cases.svh"

  logic                     clk = 1'b0;
  logic                     clear_n = 1'b0;
  logic signed [ADDER_W-1:0] first;
  logic signed [ADDER_W-1:0] second;
  logic signed [ADDER_W-1:0] result;
  logic [REMAINDER_W-1:0]   remainder;
  logic [REMAINDER_W-1:0]   remainder_next;
  logic                     quotient_bit;
  logic                     load = 1'b0;
  logic                     step = 1'b0;
  logic                     negate = 1'b0;
  logic signed [WIDTH-1:0]  a;
  logic signed [WIDTH-1:0]  b;
  logic signed [WIDTH-1:0]  high;
  logic [WIDTH-1:0]         low;

  int failures  = 0;
  int x_outputs = 0;
  int steps_run = 0;

  always #10 clk = ~clk;

  function automatic int unknown_bits(input logic [63:0] value);
    int count = 0;
    for (int bit_index = 0; bit_index < 64; bit_index++)
      if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
        count++;
    return count;
  endfunction

  rm_adder #(.WIDTH(ADDER_W), .REMAINDER_W(REMAINDER_W)) u_adder (
    .first          (first),
    .second         (second),
    .subtract       (1'b1),
    .result         (result),
    .quotient_bit   (quotient_bit),
    .remainder_next (remainder_next)
  );

  rm_multiplier #(.WIDTH(WIDTH)) u_multiplier (
    .clk     (clk),
    .clear_n (clear_n),
    .load    (load),
    .b       (b),
    .step    (step),
    .negate  (negate),
    .a       (a),
    .high    (high),
    .low     (low)
  );

  // --------------------------------------------------------------------------
  // Division as the controller runs it
  // --------------------------------------------------------------------------
  // The remainder starts as the dividend, the divisor stays on second. M
  // divides the even dividend C2 - C1 on the scale of R: the first step
  // takes half of it, and a quotient bit there saturates the result. The
  // share and the quarters take one step on the dividend itself. Every
  // further step takes twice the remainder.
  task automatic divide(input longint dividend, input longint divisor_value, input int frac,
                        input bit saturating, output longint quotient, output int unknown);
    bit saturated;
    saturated = 1'b0;
    quotient  = 0;
    unknown   = 0;
    remainder = REMAINDER_W'(dividend);
    second    = ADDER_W'(divisor_value);
    for (int index = 0; index <= frac + int'(saturating); index++) begin
      if (index == 0)
        first = saturating ? ADDER_W'(remainder >> 1) : ADDER_W'(remainder);
      else
        first = ADDER_W'({remainder, 1'b0});
      #1;
      unknown += unknown_bits(64'(quotient_bit));
      if (saturating && index == 0)
        saturated = quotient_bit;
      else
        quotient = (quotient << 1) | longint'(quotient_bit);
      remainder = remainder_next;
    end
    if (saturated)
      quotient = (longint'(1) << (frac + 1)) - 1;
  endtask

  initial begin
    int     cycles;
    int     fails;
    int     unknown;
    longint quotient;
    load_unit_steps();
    #25 clear_n = 1'b1;

    fails = failures;
    for (int s = 0; s < DIVIDE_COUNT; s++) begin
      divide(divide_dividend[s], divide_divisor[s], divide_frac[s], divide_saturating[s] != 0,
             quotient, unknown);
      x_outputs += unknown;
      if (quotient !== divide_quotient[s]) begin
        failures++;
        $display("step divide_%0d: FAIL %0d / %0d gave %0d, expected %0d", s,
                 divide_dividend[s], divide_divisor[s], quotient, divide_quotient[s]);
      end
    end
    steps_run++;
    if (failures == fails)
      $display("step divider UNIT: pass");

    // Multiplication: load b, then one digit a cycle
    fails = failures;
    for (int s = 0; s < MULTIPLY_COUNT; s++) begin
      @(negedge clk);
      a      = multiply_a[s];
      b      = multiply_b[s];
      negate = multiply_negate[s] != 0;
      load   = 1'b1;
      @(negedge clk);
      load = 1'b0;
      for (cycles = 0; cycles < DIGITS; cycles++) begin
        step = 1'b1;
        @(negedge clk);
      end
      step = 1'b0;
      x_outputs += unknown_bits(64'({high, low}));
      if ($signed({high, low}) !== multiply_product[s]) begin
        failures++;
        $display("step multiply_%0d: FAIL %0d x %0d (negated %0d) gave %0d, expected %0d", s,
                 multiply_a[s], multiply_b[s], multiply_negate[s], $signed({high, low}),
                 multiply_product[s]);
      end
    end
    steps_run++;
    if (failures == fails)
      $display("step multiplier UNIT: pass");

    $display("summary steps %0d failures %0d x_outputs %0d", steps_run, failures, x_outputs);
    $finish;
  end

endmodule
