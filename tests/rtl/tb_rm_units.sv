// ============================================================================
// tb_rm_units.sv    testbench of the shared divider and multiplier
// ============================================================================

`timescale 1ns/1ps

module tb_rm_units;

  // Vector table written by benches/rtl.py
  `include "rtl_unit_cases.svh"

  logic                clk = 1'b0;
  logic                clear_n = 1'b0;
  logic                divide_start = 1'b0;
  logic [12:0]         dividend;
  logic [12:0]         divisor;
  logic                divide_done;
  logic [22:0]         quotient;
  logic                multiply_start = 1'b0;
  logic signed [23:0]  a;
  logic signed [23:0]  b;
  logic                multiply_done;
  logic signed [47:0]  product;

  int failures  = 0;
  int x_outputs = 0;
  int steps_run = 0;

  always #10 clk = ~clk;

  function automatic int unknown_bits(input logic [47:0] value);
    int count = 0;
    for (int bit_index = 0; bit_index < 48; bit_index++)
      if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
        count++;
    return count;
  endfunction

  rm_divider u_divider (
    .clk      (clk),
    .clear_n  (clear_n),
    .start    (divide_start),
    .dividend (dividend),
    .divisor  (divisor),
    .done     (divide_done),
    .quotient (quotient)
  );

  rm_multiplier #(.DIGIT(12)) u_multiplier (
    .clk     (clk),
    .clear_n (clear_n),
    .start   (multiply_start),
    .a       (a),
    .b       (b),
    .done    (multiply_done),
    .product (product)
  );

  initial begin
    int cycles;
    int fails;
    load_unit_steps();
    #25 clear_n = 1'b1;

    fails = failures;
    for (int s = 0; s < DIVIDE_COUNT; s++) begin
      @(negedge clk);
      dividend     = divide_dividend[s];
      divisor      = divide_divisor[s];
      divide_start = 1'b1;
      @(negedge clk);
      divide_start = 1'b0;
      cycles = 0;
      while (divide_done !== 1'b1 && cycles < 100) begin
        @(negedge clk);
        cycles++;
      end
      x_outputs += unknown_bits(quotient);
      if (divide_done !== 1'b1 || quotient !== 23'(divide_quotient[s])) begin
        failures++;
        $display("step divide_%0d: FAIL %0d / %0d gave %0d, expected %0d", s,
                 divide_dividend[s], divide_divisor[s], quotient, divide_quotient[s]);
      end
    end
    steps_run++;
    if (failures == fails)
      $display("step divider UNIT: pass");

    fails = failures;
    for (int s = 0; s < MULTIPLY_COUNT; s++) begin
      @(negedge clk);
      a              = multiply_a[s];
      b              = multiply_b[s];
      multiply_start = 1'b1;
      @(negedge clk);
      multiply_start = 1'b0;
      cycles = 0;
      while (multiply_done !== 1'b1 && cycles < 100) begin
        @(negedge clk);
        cycles++;
      end
      x_outputs += unknown_bits(product);
      if (multiply_done !== 1'b1 || product !== multiply_product[s]) begin
        failures++;
        $display("step multiply_%0d: FAIL %0d x %0d gave %0d, expected %0d", s,
                 multiply_a[s], multiply_b[s], product, multiply_product[s]);
      end
    end
    steps_run++;
    if (failures == fails)
      $display("step multiplier UNIT: pass");

    $display("summary steps %0d failures %0d x_outputs %0d", steps_run, failures, x_outputs);
    $finish;
  end

endmodule
