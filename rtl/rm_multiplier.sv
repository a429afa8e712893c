// ============================================================================
// rm_multiplier.sv    digit-serial signed multiplier, low digit first
// ============================================================================

`timescale 1ns/1ps

module rm_multiplier #(
  parameter int WIDTH = 18
) (
  input  logic                        clk,
  input  logic                        clear_n,
  input  logic                        load,
  input  logic signed [WIDTH-1:0]     b,
  input  logic                        step,
  input  logic                        negate,
  input  logic signed [WIDTH-1:0]     a,
  output logic signed [WIDTH-1:0]     high,
  output logic [WIDTH-1:0]            low
);

  localparam int DIGIT  = 3;
  localparam int PART_W = WIDTH + 3;

  // The B operand sits in low. Each step adds a times one radix-8 Booth
  // digit of -4 to 4 to high and shifts the sum right by three bits, so that
  // the finished low bits of the product take the place of the used bits of
  // b; the bit below the digit waits in below. After WIDTH / 3 steps
  // {high, low} is the product. negate turns every digit round, which gives
  // a times -b. a and negate must stay unchanged through the steps, and
  // WIDTH must be a multiple of three.
  logic                        below;
  logic [3:0]                  digit;
  logic signed [PART_W-1:0]    single;
  logic signed [PART_W-1:0]    triple;
  logic [2:0]                  size;
  logic                        minus;
  logic signed [PART_W-1:0]    chosen;
  logic signed [PART_W-1:0]    part;
  logic signed [PART_W-1:0]    carry;
  logic signed [PART_W-1:0]    sum;

  // Three times a
  assign single = a;
  assign triple = single + (single <<< 1);

  // Digit b1 * 2 + b0 + below - b2 * 4
  assign digit = {low[2:0], below};

  always_comb begin
    case (digit)
      4'b0001, 4'b0010, 4'b1101, 4'b1110: size = 3'd1;
      4'b0011, 4'b0100, 4'b1011, 4'b1100: size = 3'd2;
      4'b0101, 4'b0110, 4'b1001, 4'b1010: size = 3'd3;
      4'b0111, 4'b1000:                   size = 3'd4;
      default:                            size = 3'd0;
    endcase
  end

  assign minus = low[2] ^ negate;

  always_comb begin
    case (size)
      3'd1:    chosen = single;
      3'd2:    chosen = single <<< 1;
      3'd3:    chosen = triple;
      3'd4:    chosen = single <<< 2;
      default: chosen = '0;
    endcase
  end

  // A minus digit adds the complement and one, which comes in as a carry.
  assign part  = minus ? ~chosen : chosen;
  assign carry = {{(PART_W - 1){1'b0}}, minus};
  assign sum   = high + part + carry;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      high  <= '0;
      low   <= '0;
      below <= 1'b0;
    end else if (load) begin
      high  <= '0;
      low   <= b;
      below <= 1'b0;
    end else if (step) begin
      high  <= WIDTH'(sum >>> DIGIT);
      low   <= {sum[DIGIT-1:0], low[WIDTH-1:DIGIT]};
      below <= low[DIGIT-1];
    end
  end

endmodule
