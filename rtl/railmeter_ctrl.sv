// ============================================================================
// railmeter_ctrl.sv    conversion controller of the rail monitor
// ============================================================================

`timescale 1ns/1ps

module railmeter_ctrl
  import rm_tables_pkg::*;
(
  input  logic        clk,
  input  logic        enable,
  input  logic        ring_en,
  input  logic        ref_clk,
  input  logic        r1_clk,
  input  logic        r2_clk,
  input  logic        range,
  input  logic        cal,
  input  logic [4:0]  proc_code,
  input  logic [9:0]  offset,
  output logic        window_done,
  output logic [14:0] code,
  output logic [2:0]  status,
  output logic        done
);

  // --------------------------------------------------------------------------
  // Constants
  // --------------------------------------------------------------------------
  localparam int BIN_W        = $clog2(TEMP_BINS);
  localparam int INDEX_BITS   = NODE_BITS + BIN_W;
  localparam int FIELD_W      = 3;
  localparam int DIGITS       = OPERAND_BITS / 3;
  localparam int PRODUCT_W    = 2 * OPERAND_BITS;
  localparam int FAST_LOG2    = 7;
  localparam int FINE_LOG2    = 10;
  localparam int ERROR_W      = GAP_BITS;
  localparam int ALU_W        = ERROR_W + 2;
  localparam int QUARTER_W    = FRACTION_BITS + 2;
  localparam int START_WAIT   = 8;
  localparam int INTERCEPT_SHIFT = VOLT_FRAC - INTERCEPT_FRAC;
  localparam int TRIM_SHIFT   = VOLT_FRAC + OFFSET_SHIFT;

  function automatic int widest(input int first, input int second);
    return first > second ? first : second;
  endfunction

  localparam int WORD_W = widest(widest(widest(SLOPE_BITS, CURVE_BITS), widest(INTERCEPT_BITS, R1_REF_BITS)),
                                 widest(widest(R1_PER_VOLT_BITS, R2_REF_BITS), R2_PER_R1_BITS));

  localparam logic [11:0] TIMEOUT = 12'd4095;
  localparam logic signed [OPERAND_BITS:0] BLEND_NONE = '0;

  // Rounding addends
  // A conversion adds 1.20 V and the offset before the shift; as whole code
  // LSBs they leave the floor unchanged. A calibration needs
  // -floor((U + 7) / 16), U the rounded V less 1.20 V in code LSBs, and one
  // offset step less before the shift makes that the complement.
  localparam logic signed [ALU_W-1:0] ROUND_HALF  = ALU_W'(1 << (VOLT_FRAC - 1));
  localparam logic signed [ALU_W-1:0] CODE_ADDEND = ROUND_HALF + ALU_W'(CODE_REF << VOLT_FRAC);
  localparam logic signed [ALU_W-1:0] TRIM_ADDEND = ROUND_HALF
      + ALU_W'(((1 << (OFFSET_SHIFT - 1)) - 1) << VOLT_FRAC) - ALU_W'(1 << TRIM_SHIFT);

  // Table fields, the upper bits of the table address
  localparam logic [FIELD_W-1:0] FIELD_SLOPE       = 3'd0;
  localparam logic [FIELD_W-1:0] FIELD_CURVE       = 3'd1;
  localparam logic [FIELD_W-1:0] FIELD_INTERCEPT   = 3'd2;
  localparam logic [FIELD_W-1:0] FIELD_R1_REF      = 3'd3;
  localparam logic [FIELD_W-1:0] FIELD_R1_PER_VOLT = 3'd4;
  localparam logic [FIELD_W-1:0] FIELD_R2_REF      = 3'd5;
  localparam logic [FIELD_W-1:0] FIELD_R2_PER_R1   = 3'd6;

  // Probe steps, upper node before lower node
  // The curvature comes first: M squared waits in saved_volt, which the
  // last probe overwrites once it has loaded M squared.
  localparam logic [4:0] PROBE_CURVE_HIGH     = 5'd0;
  localparam logic [4:0] PROBE_CURVE_LOW      = 5'd1;
  localparam logic [4:0] PROBE_INTERCEPT_HIGH = PROBE_CURVE_LOW + 5'(DIGITS + 1);
  localparam logic [4:0] PROBE_INTERCEPT_LOW  = PROBE_INTERCEPT_HIGH + 5'd1;
  localparam logic [4:0] PROBE_SLOPE_HIGH     = PROBE_INTERCEPT_LOW + 5'd1;
  localparam logic [4:0] PROBE_SLOPE_LOW      = PROBE_SLOPE_HIGH + 5'd1;
  localparam logic [4:0] PROBE_R1_REF_HIGH    = PROBE_SLOPE_LOW + 5'(DIGITS + 1);
  localparam logic [4:0] PROBE_R1_REF_LOW     = PROBE_R1_REF_HIGH + 5'd1;
  localparam logic [4:0] PROBE_R1_SLOPE_HIGH  = PROBE_R1_REF_LOW + 5'd1;
  localparam logic [4:0] PROBE_R1_SLOPE_LOW   = PROBE_R1_SLOPE_HIGH + 5'd1;
  localparam logic [4:0] PROBE_RESIDUAL       = PROBE_R1_SLOPE_LOW + 5'(DIGITS + 1);

  // Node steps, two for each segment trial
  localparam logic [4:0] NODE_SEGMENT_LAST    = 5'd7;
  localparam logic [4:0] NODE_R1_REF          = 5'd8;
  localparam logic [4:0] NODE_R2_REF          = 5'd9;
  localparam logic [4:0] NODE_R2_SLOPE        = 5'd10;
  localparam logic [4:0] NODE_GAP             = NODE_R2_SLOPE + 5'(DIGITS + 1);

  // Quarter steps
  localparam logic [4:0] QUARTER_SPAN         = 5'd0;
  localparam logic [4:0] QUARTER_SWAP         = 5'd1;
  localparam logic [4:0] QUARTER_DIVIDE       = 5'd2;
  localparam logic [4:0] QUARTER_POSITION     = QUARTER_DIVIDE + 5'(QUARTER_W);

  // Interpolation steps
  // Two zeros after the quotient make the share four times as large, so
  // that its product takes the shift of the voltage terms.
  localparam logic [4:0] BLEND_ORDER          = 5'd0;
  localparam logic [4:0] BLEND_ERROR          = 5'd1;
  localparam logic [4:0] BLEND_VOLT           = 5'd2;
  localparam logic [4:0] BLEND_SWAP           = 5'd3;
  localparam logic [4:0] BLEND_DIVIDE         = 5'd4;
  localparam logic [4:0] BLEND_SCALE          = BLEND_DIVIDE + 5'(SHARE_BITS);
  localparam logic [4:0] BLEND_LOAD           = BLEND_SCALE + 5'(VOLT_SHIFT - SHARE_FRAC);
  localparam logic [4:0] BLEND_SUM            = BLEND_LOAD + 5'(DIGITS + 1);

  // Other step counts
  localparam logic [4:0] DIVIDE_LAST          = 5'(QUOTIENT_BITS);
  localparam logic [4:0] SQUARE_SUM           = 5'(DIGITS + 1);
  localparam logic [4:0] FINISH_OFFSET        = 5'd0;
  localparam logic [4:0] FINISH_ROUND         = 5'd1;

  // Trial numbers of the bin search
  localparam logic [2:0] TRIAL_LAST           = 3'd3;
  localparam logic [2:0] AGAIN_UPPER          = 3'd4;
  localparam logic [2:0] AGAIN_LOWER          = 3'd5;

  typedef enum logic [3:0] {
    IDLE,
    START,
    WAIT,
    CAPTURE,
    DIFFERENCE,
    ABSOLUTE,
    DIVIDE,
    SQUARE,
    NODE,
    QUARTER,
    PROBE,
    BLEND,
    FINISH,
    HOLD
  } state_t;

  typedef enum logic [1:0] {
    WORD_KEEP,
    WORD_FIELD,
    WORD_M,
    WORD_VOLT
  } word_source_t;

  // Shared adder operands
  typedef enum logic [2:0] {
    FIRST_ZERO,
    FIRST_VOLT,
    FIRST_ERROR,
    FIRST_TWICE_ERROR,
    FIRST_HALF_ERROR,
    FIRST_R1,
    FIRST_R2,
    FIRST_SAVED_ERROR
  } first_t;

  typedef enum logic [3:0] {
    SECOND_ZERO,
    SECOND_WORD,
    SECOND_INTERCEPT,
    SECOND_VOLT_TERM,
    SECOND_R1_TERM,
    SECOND_GAP_TERM,
    SECOND_ERROR,
    SECOND_SAVED_VOLT,
    SECOND_SAVED_ERROR,
    SECOND_OFFSET,
    SECOND_ROUND
  } second_t;

  typedef enum logic [1:0] {
    RESULT_NONE,
    RESULT_VOLT,
    RESULT_ERROR,
    RESULT_DIVIDE
  } result_t;

  typedef enum logic [1:0] {
    OPERAND_NONE,
    OPERAND_M,
    OPERAND_SQUARE,
    OPERAND_VOLT
  } operand_source_t;

  // --------------------------------------------------------------------------
  // Enable synchroniser and clock gate
  // --------------------------------------------------------------------------
  // enable is the asynchronous clear of every clk-domain register, so any low
  // pulse aborts and enable_sync rises two clk edges after enable.
  // clock_enable rises beside enable_sync, so the first gated_clk edge is the
  // one on which the sequencer first sees it. Should enable_meta resolve
  // differently in the two, the conversion starts one edge later.
  // clock_enable falls on the edge that raises done, the last edge to pass
  // the gate. Its asynchronous clear is safe on GATE, because a fall never
  // shortens a gated_clk pulse.
  logic enable_meta;
  logic enable_sync;
  logic clock_enable;
  logic finishing;
  logic gated_clk;

  always_ff @(posedge clk or negedge enable) begin
    if (!enable) begin
      enable_meta  <= 1'b0;
      enable_sync  <= 1'b0;
      clock_enable <= 1'b0;
    end else begin
      enable_meta  <= 1'b1;
      enable_sync  <= enable_meta;
      clock_enable <= enable_meta && !done && !finishing;
    end
  end

  sg13g2_lgcp_1 u_clock_gate (
    .GCLK (gated_clk),
    .CLK  (clk),
    .GATE (clock_enable)
  );

  // --------------------------------------------------------------------------
  // Ring domains
  // --------------------------------------------------------------------------
  logic                  run;
  logic                  fast;
  logic                  gate;
  logic                  ref_started;
  logic                  ref_stopped;
  logic [COUNT_BITS-1:0] r1_count;
  logic [COUNT_BITS-1:0] r2_count;
  logic                  r1_started;
  logic                  r1_stopped;
  logic                  r2_started;
  logic                  r2_stopped;

  rm_ref_window u_ref (
    .ref_clk (ref_clk),
    .ring_en (ring_en),
    .run     (run),
    .fast    (fast),
    .gate    (gate),
    .started (ref_started),
    .stopped (ref_stopped)
  );

  rm_ring_counter #(.WIDTH(COUNT_BITS)) u_r1 (
    .ring_clk (r1_clk),
    .ring_en  (ring_en),
    .gate     (gate),
    .count    (r1_count),
    .started  (r1_started),
    .stopped  (r1_stopped)
  );

  rm_ring_counter #(.WIDTH(COUNT_BITS)) u_r2 (
    .ring_clk (r2_clk),
    .ring_en  (ring_en),
    .gate     (gate),
    .count    (r2_count),
    .started  (r2_started),
    .stopped  (r2_stopped)
  );

  // --------------------------------------------------------------------------
  // Stop flag synchroniser
  // --------------------------------------------------------------------------
  // A domain raises stopped only after its started flag, so the three stopped
  // flags together mean that every window opened and closed. Each flag rises
  // once per conversion and all three clear together with ring_en, so their
  // AND changes once each way and needs one synchroniser only.
  logic all_stopped;
  logic stopped_sync;

  assign all_stopped = ref_stopped & r1_stopped & r2_stopped;

  rm_sync2 u_stop_sync (
    .clk     (gated_clk),
    .clear_n (enable),
    .d       (all_stopped),
    .q       (stopped_sync)
  );

  // --------------------------------------------------------------------------
  // Registers
  // --------------------------------------------------------------------------
  state_t                           state;
  logic [11:0]                      timer;
  logic                             cal_hold;
  logic [POSITION_W-1:0]            position;
  logic                             outside;
  logic signed [OFFSET_BITS-1:0]    offset_hold;
  logic [COUNT_BITS-1:0]            c1_hold;
  logic [COUNT_BITS-1:0]            c2_hold;
  logic [BIN_W-1:0]                 search_bin;
  logic [NODE_BITS-1:0]             search_count;
  logic signed [OPERAND_BITS-1:0]   m;
  logic                             negative;
  logic signed [OPERAND_BITS-1:0]   word;
  logic signed [VOLT_BITS-1:0]      volt;
  logic signed [ERROR_W-1:0]        error;
  logic signed [VOLT_BITS-1:0]      saved_volt;
  logic signed [ERROR_W-1:0]        saved_error;

  // --------------------------------------------------------------------------
  // Step decode
  // --------------------------------------------------------------------------
  logic [4:0]           step;
  logic [FIELD_W-1:0]   table_field;
  logic                 table_high;
  logic                 table_blend;
  word_source_t         word_source;
  first_t               first_select;
  second_t              second_select;
  logic                 subtract;
  result_t              result_select;
  operand_source_t      operand_source;
  logic                 multiply_step;
  logic                 save_volt;
  logic                 save_error;
  logic                 swap_volt;
  logic                 swap_error;
  logic                 quotient_shift;

  logic                 step_odd;
  logic                 error_positive;

  assign step           = timer[4:0];
  assign step_odd       = timer[0];
  assign error_positive = !error[ERROR_W-1] && |error[ERROR_W-2:0];

  // Digits of a multiplication after its load step
  function automatic logic in_multiply(input logic [4:0] now, input logic [4:0] load);
    return now > load && now <= load + 5'(DIGITS);
  endfunction

  always_comb begin
    table_field    = FIELD_R1_REF;
    table_high     = 1'b0;
    table_blend    = 1'b0;
    word_source    = WORD_KEEP;
    first_select   = FIRST_ZERO;
    second_select  = SECOND_ZERO;
    subtract       = 1'b1;
    result_select  = RESULT_NONE;
    operand_source = OPERAND_NONE;
    multiply_step  = 1'b0;
    save_volt      = 1'b0;
    save_error     = 1'b0;
    swap_volt      = 1'b0;
    swap_error     = 1'b0;
    quotient_shift = 1'b0;

    case (state)
      // Divisor R1 to saved_error, R2 - R1 to error
      CAPTURE: begin
        first_select  = FIRST_R1;
        second_select = SECOND_ZERO;
        subtract      = 1'b0;
        result_select = RESULT_ERROR;
      end

      // R2 - R1
      DIFFERENCE: begin
        first_select  = FIRST_R2;
        second_select = SECOND_ERROR;
        result_select = RESULT_ERROR;
        save_error    = 1'b1;
      end

      // |R2 - R1|
      ABSOLUTE: begin
        if (error_positive) begin
          first_select  = FIRST_ERROR;
          second_select = SECOND_ZERO;
        end else begin
          first_select  = FIRST_ZERO;
          second_select = SECOND_ERROR;
        end
        result_select = RESULT_ERROR;
      end

      // The first step compares |R1 - R2| / 2 with R1 for the saturation
      // of M. R1 and R2 are multiples of 8, so the halving is exact and the
      // second step, on twice the remainder, finds the integer bit.
      DIVIDE: begin
        first_select   = FIRST_TWICE_ERROR;
        if (step == 5'd0)
          first_select = FIRST_HALF_ERROR;
        second_select  = SECOND_SAVED_ERROR;
        result_select  = RESULT_DIVIDE;
        quotient_shift = 1'b1;
      end

      // M squared
      SQUARE: begin
        if (step == 5'd0) begin
          word_source    = WORD_M;
          operand_source = OPERAND_M;
        end
        multiply_step = in_multiply(step, 5'd0);
      end

      // Gap to one node's curve
      NODE: begin
        case (step)
          NODE_R1_REF: begin
            table_field = FIELD_R1_REF;
            word_source = WORD_FIELD;
          end
          NODE_R2_REF: begin
            table_field   = FIELD_R2_REF;
            word_source   = WORD_FIELD;
            first_select  = FIRST_R1;
            second_select = SECOND_WORD;
            result_select = RESULT_VOLT;
          end
          NODE_R2_SLOPE: begin
            table_field    = FIELD_R2_PER_R1;
            word_source    = WORD_FIELD;
            first_select   = FIRST_R2;
            second_select  = SECOND_WORD;
            result_select  = RESULT_ERROR;
            operand_source = OPERAND_VOLT;
          end
          NODE_GAP: begin
            first_select  = FIRST_ERROR;
            second_select = SECOND_GAP_TERM;
            result_select = RESULT_ERROR;
          end
          // Segment trials
          default: begin
            if (step <= NODE_SEGMENT_LAST) begin
              table_field   = FIELD_R1_REF;
              word_source   = WORD_FIELD;
              if (step_odd)
                word_source = WORD_KEEP;
              first_select  = FIRST_R1;
              second_select = SECOND_WORD;
              save_error    = step == 5'd0;
            end
          end
        endcase
        multiply_step = in_multiply(step, NODE_R2_SLOPE);
      end

      // Span, then 8 g_prev / span
      QUARTER: begin
        if (step == QUARTER_SPAN) begin
          first_select  = FIRST_SAVED_ERROR;
          second_select = SECOND_ERROR;
          result_select = RESULT_ERROR;
        end else if (step == QUARTER_SWAP) begin
          swap_error = 1'b1;
        end else if (step < QUARTER_POSITION) begin
          first_select   = FIRST_TWICE_ERROR;
          if (step == QUARTER_DIVIDE)
            first_select = FIRST_ERROR;
          second_select  = SECOND_SAVED_ERROR;
          result_select  = RESULT_DIVIDE;
        end
      end

      // One bin at the blended position
      PROBE: begin
        table_blend = 1'b1;
        case (step)
          PROBE_CURVE_HIGH: begin
            table_field = FIELD_CURVE;
            table_high  = 1'b1;
            word_source = WORD_FIELD;
          end
          PROBE_CURVE_LOW: begin
            table_field    = FIELD_CURVE;
            word_source    = WORD_FIELD;
            operand_source = OPERAND_SQUARE;
          end
          PROBE_INTERCEPT_HIGH: begin
            table_field   = FIELD_INTERCEPT;
            table_high    = 1'b1;
            word_source   = WORD_FIELD;
            first_select  = FIRST_ZERO;
            second_select = SECOND_VOLT_TERM;
            subtract      = 1'b0;
            result_select = RESULT_VOLT;
            save_volt     = search_count >= AGAIN_UPPER;
            save_error    = search_count >= AGAIN_UPPER;
          end
          PROBE_INTERCEPT_LOW: begin
            table_field = FIELD_INTERCEPT;
            word_source = WORD_FIELD;
          end
          PROBE_SLOPE_HIGH: begin
            table_field   = FIELD_SLOPE;
            table_high    = 1'b1;
            word_source   = WORD_FIELD;
            first_select  = FIRST_VOLT;
            second_select = SECOND_INTERCEPT;
            subtract      = 1'b0;
            result_select = RESULT_VOLT;
          end
          PROBE_SLOPE_LOW: begin
            table_field    = FIELD_SLOPE;
            word_source    = WORD_FIELD;
            operand_source = OPERAND_M;
          end
          PROBE_R1_REF_HIGH: begin
            table_field   = FIELD_R1_REF;
            table_high    = 1'b1;
            word_source   = WORD_FIELD;
            first_select  = FIRST_VOLT;
            second_select = SECOND_VOLT_TERM;
            subtract      = 1'b0;
            result_select = RESULT_VOLT;
          end
          PROBE_R1_REF_LOW: begin
            table_field    = FIELD_R1_REF;
            word_source    = WORD_FIELD;
            operand_source = OPERAND_VOLT;
          end
          PROBE_R1_SLOPE_HIGH: begin
            table_field   = FIELD_R1_PER_VOLT;
            table_high    = 1'b1;
            word_source   = WORD_FIELD;
            first_select  = FIRST_R1;
            second_select = SECOND_WORD;
            result_select = RESULT_ERROR;
          end
          PROBE_R1_SLOPE_LOW: begin
            table_field = FIELD_R1_PER_VOLT;
            word_source = WORD_FIELD;
          end
          PROBE_RESIDUAL: begin
            first_select  = FIRST_ERROR;
            second_select = SECOND_R1_TERM;
            result_select = RESULT_ERROR;
          end
          default: ;
        endcase
        multiply_step = in_multiply(step, PROBE_CURVE_LOW) || in_multiply(step, PROBE_SLOPE_LOW) ||
                        in_multiply(step, PROBE_R1_SLOPE_LOW);
      end

      // The upper bin's residual is zero or negative and the lower bin's
      // positive, so the share divides the lower residual by their distance
      // and cannot overflow.
      BLEND: begin
        if (step == BLEND_ORDER) begin
          swap_volt  = search_count == AGAIN_LOWER;
          swap_error = search_count == AGAIN_LOWER;
        end else if (step == BLEND_ERROR) begin
          first_select  = FIRST_SAVED_ERROR;
          second_select = SECOND_ERROR;
          result_select = RESULT_ERROR;
        end else if (step == BLEND_VOLT) begin
          first_select  = FIRST_VOLT;
          second_select = SECOND_SAVED_VOLT;
          result_select = RESULT_VOLT;
        end else if (step == BLEND_SWAP) begin
          swap_volt   = 1'b1;
          swap_error  = 1'b1;
          word_source = WORD_VOLT;
        end else if (step < BLEND_SCALE) begin
          first_select   = FIRST_TWICE_ERROR;
          if (step == BLEND_DIVIDE)
            first_select = FIRST_ERROR;
          second_select  = SECOND_SAVED_ERROR;
          result_select  = RESULT_DIVIDE;
          quotient_shift = 1'b1;
        end else if (step < BLEND_LOAD) begin
          quotient_shift = 1'b1;
        end else if (step == BLEND_LOAD) begin
          operand_source = OPERAND_M;
        end else if (step == BLEND_SUM) begin
          first_select  = FIRST_VOLT;
          second_select = SECOND_VOLT_TERM;
          subtract      = 1'b0;
          result_select = RESULT_VOLT;
        end
        multiply_step = in_multiply(step, BLEND_LOAD);
      end

      // Offset, then rounding
      FINISH: begin
        if (step == FINISH_OFFSET || step == FINISH_ROUND) begin
          first_select  = FIRST_VOLT;
          second_select = SECOND_ROUND;
          if (step == FINISH_OFFSET)
            second_select = SECOND_OFFSET;
          subtract      = 1'b0;
          result_select = RESULT_VOLT;
        end
      end

      default: ;
    endcase
  end

  // --------------------------------------------------------------------------
  // Ratios by shift
  // --------------------------------------------------------------------------
  logic [RATIO_BITS-1:0]           r1;
  logic [RATIO_BITS-1:0]           r2;

  assign r1 = fast ? RATIO_BITS'(c1_hold) << (RATIO_FRAC - FAST_LOG2)
                   : RATIO_BITS'(c1_hold) << (RATIO_FRAC - FINE_LOG2);
  assign r2 = fast ? RATIO_BITS'(c2_hold) << (RATIO_FRAC - FAST_LOG2)
                   : RATIO_BITS'(c2_hold) << (RATIO_FRAC - FINE_LOG2);

  // --------------------------------------------------------------------------
  // Table read and node blend
  // --------------------------------------------------------------------------
  // One read port, address {field, node, bin}
  // Three quarters blend from the upper node, as lo + 3 (hi - lo) / 4 =
  // hi + (lo - hi) / 4 with both rounded down.
  logic [NODE_BITS-1:0]            node_low;
  logic [NODE_BITS-1:0]            node_high;
  logic [FRACTION_BITS-1:0]        fraction;
  logic [BIN_W-1:0]                segment_trial;
  logic [BIN_W-1:0]                probe_bin;
  logic [NODE_BITS-1:0]            table_node;
  logic [BIN_W-1:0]                table_bin;
  logic [WORD_W-1:0]               table_word;
  logic signed [OPERAND_BITS-1:0]  read_value;
  logic signed [OPERAND_BITS-1:0]  blend_from;
  logic signed [OPERAND_BITS-1:0]  blend_to;
  logic signed [OPERAND_BITS:0]    blend_span;
  logic signed [OPERAND_BITS:0]    blend_step;
  logic signed [OPERAND_BITS-1:0]  field_value;

  function automatic logic [WORD_W-1:0] read_table(input logic [FIELD_W-1:0] field,
                                                   input logic [INDEX_BITS-1:0] index);
    case (field)
      FIELD_SLOPE:       return WORD_W'(rm_slope(index));
      FIELD_CURVE:       return WORD_W'(rm_curve(index));
      FIELD_INTERCEPT:   return WORD_W'(rm_intercept(index));
      FIELD_R1_REF:      return WORD_W'(rm_r1_ref(index));
      FIELD_R1_PER_VOLT: return WORD_W'(rm_r1_per_volt(index));
      FIELD_R2_REF:      return WORD_W'(rm_r2_ref(index));
      default:           return WORD_W'(rm_r2_per_r1(index));
    endcase
  endfunction

  function automatic logic signed [OPERAND_BITS-1:0] base_of(input logic [FIELD_W-1:0] field);
    case (field)
      FIELD_SLOPE:       return OPERAND_BITS'(SLOPE_BASE);
      FIELD_CURVE:       return OPERAND_BITS'(CURVE_BASE);
      FIELD_INTERCEPT:   return OPERAND_BITS'(INTERCEPT_BASE);
      FIELD_R1_REF:      return OPERAND_BITS'(R1_REF_BASE);
      FIELD_R1_PER_VOLT: return OPERAND_BITS'(R1_PER_VOLT_BASE);
      FIELD_R2_REF:      return OPERAND_BITS'(R2_REF_BASE);
      default:           return OPERAND_BITS'(R2_PER_R1_BASE);
    endcase
  endfunction

  assign node_low  = position[POSITION_W-1:FRACTION_BITS];
  assign node_high = node_low == NODE_BITS'(NODES - 1) ? node_low : node_low + 1'b1;
  assign fraction  = table_blend && !table_high ? position[FRACTION_BITS-1:0] : '0;

  // Trials of 8, 4, 2 and 1 bins
  assign segment_trial = search_bin + (BIN_W'(TEMP_BINS / 2) >> step[2:1]);
  assign probe_bin     = search_count == AGAIN_LOWER ? search_bin :
                         search_count == AGAIN_UPPER ? search_bin + 1'b1 :
                                                       search_bin + (BIN_W'(TEMP_BINS / 2) >> search_count[1:0]);

  always_comb begin
    if (state == PROBE) begin
      table_node = table_high ? node_high : node_low;
      table_bin  = probe_bin;
    end else begin
      table_node = search_count;
      table_bin  = step <= NODE_SEGMENT_LAST ? segment_trial : search_bin;
    end
  end

  assign table_word  = read_table(table_field, {table_node, table_bin});
  assign read_value  = base_of(table_field) + $signed({1'b0, table_word});
  assign blend_from  = fraction == 2'd3 ? word : read_value;
  assign blend_to    = fraction == 2'd3 ? read_value : word;
  assign blend_span  = blend_to - blend_from;
  assign blend_step  = fraction == 2'd0 ? BLEND_NONE : fraction == 2'd2 ? blend_span >>> 1 : blend_span >>> 2;
  assign field_value = blend_from + OPERAND_BITS'(blend_step);

  // --------------------------------------------------------------------------
  // Multiplier
  // --------------------------------------------------------------------------
  // word must hold A from its load to the last digit. M is kept as its
  // magnitude, and the multiplier negates the product for a negative M.
  logic signed [OPERAND_BITS-1:0]  product_high;
  logic [OPERAND_BITS-1:0]         product_low;
  logic signed [PRODUCT_W-1:0]     product;
  logic signed [OPERAND_BITS-1:0]  operand;
  logic signed [OPERAND_BITS-1:0]  volt_operand;
  logic [QUOTIENT_BITS-1:0]        m_square;
  logic                            negate;
  logic signed [OPERAND_BITS-1:0]  m_held;

  // Operand saturation
  function automatic logic signed [OPERAND_BITS-1:0] clamp(input logic signed [VOLT_BITS-1:0] value);
    logic [VOLT_BITS-OPERAND_BITS:0] upper;
    upper = value[VOLT_BITS-1:OPERAND_BITS-1];
    if (&upper || !(|upper))
      return value[OPERAND_BITS-1:0];
    return {value[VOLT_BITS-1], {(OPERAND_BITS - 1){!value[VOLT_BITS-1]}}};
  endfunction

  assign volt_operand = clamp(volt);
  assign negate       = negative && state == PROBE && in_multiply(step, PROBE_SLOPE_LOW);
  assign m_square     = saved_volt[QUOTIENT_BITS-1:0];

  // The division leaves the saturation bit above the quotient of M, which
  // SQUARE replaces by the largest magnitude; the bit is zero after it.
  assign m_held = OPERAND_BITS'(m[QUOTIENT_BITS] ? {QUOTIENT_BITS{1'b1}} : m[QUOTIENT_BITS-1:0]);

  always_comb begin
    case (operand_source)
      OPERAND_SQUARE: operand = OPERAND_BITS'(m_square);
      OPERAND_VOLT:   operand = volt_operand;
      default:        operand = m_held;
    endcase
  end

  rm_multiplier #(.WIDTH(OPERAND_BITS)) u_multiplier (
    .clk     (gated_clk),
    .clear_n (enable),
    .load    (operand_source != OPERAND_NONE),
    .b       (operand),
    .step    (multiply_step),
    .negate  (negate),
    .a       (word),
    .high    (product_high),
    .low     (product_low)
  );

  assign product = {product_high, product_low};

  // --------------------------------------------------------------------------
  // Shared adder
  // --------------------------------------------------------------------------
  // Every sum, difference and division step; error is the remainder.
  // Twice error and saved_error enter unsigned, as a remainder or a span
  // may fill ERROR_W bits.
  logic signed [ALU_W-1:0]         first;
  logic signed [ALU_W-1:0]         second;
  logic signed [ALU_W-1:0]         result;
  logic                            positive;
  logic                            quotient_bit;
  logic [ERROR_W-1:0]              remainder_next;
  logic [ERROR_W-2:0]              half_error;

  assign half_error = error[ERROR_W-1:1];

  always_comb begin
    case (first_select)
      FIRST_VOLT:        first = ALU_W'(volt);
      FIRST_ERROR:       first = ALU_W'(error);
      FIRST_TWICE_ERROR: first = ALU_W'({error, 1'b0});
      FIRST_HALF_ERROR:  first = ALU_W'(half_error);
      FIRST_R1:          first = ALU_W'(r1);
      FIRST_R2:          first = ALU_W'(r2);
      FIRST_SAVED_ERROR: first = ALU_W'(saved_error);
      default:           first = '0;
    endcase
    case (second_select)
      SECOND_WORD:        second = ALU_W'(word);
      SECOND_INTERCEPT:   second = ALU_W'(word) <<< INTERCEPT_SHIFT;
      SECOND_VOLT_TERM:   second = ALU_W'(product >>> VOLT_SHIFT);
      SECOND_R1_TERM:     second = ALU_W'(product >>> R1_SHIFT);
      SECOND_GAP_TERM:    second = ALU_W'(product >>> R2_SHIFT);
      SECOND_ERROR:       second = ALU_W'(error);
      SECOND_SAVED_VOLT:  second = ALU_W'(saved_volt);
      SECOND_SAVED_ERROR: second = ALU_W'(unsigned'(saved_error));
      SECOND_OFFSET:      second = ALU_W'(offset_hold) <<< TRIM_SHIFT;
      SECOND_ROUND:       second = cal_hold ? TRIM_ADDEND : CODE_ADDEND;
      default:            second = '0;
    endcase
  end

  rm_adder #(
    .WIDTH       (ALU_W),
    .REMAINDER_W (ERROR_W)
  ) u_adder (
    .first          (first),
    .second         (second),
    .subtract       (subtract),
    .result         (result),
    .quotient_bit   (quotient_bit),
    .remainder_next (remainder_next)
  );

  // Residual or gap sign
  assign positive = !result[ERROR_W-1] && |result[ERROR_W-2:0];

  // --------------------------------------------------------------------------
  // Datapath registers
  // --------------------------------------------------------------------------
  logic [PRODUCT_W-M_FRAC-1:0]     square_full;

  // M squared, saturated
  assign square_full = product[PRODUCT_W-1:M_FRAC];

  always_ff @(posedge gated_clk or negedge enable) begin
    if (!enable) begin
      word        <= '0;
      volt        <= '0;
      error       <= '0;
      saved_volt  <= '0;
      saved_error <= '0;
      m           <= '0;
      negative    <= 1'b0;
    end else begin
      case (word_source)
        WORD_FIELD: word <= field_value;
        WORD_M:     word <= m_held;
        WORD_VOLT:  word <= volt_operand;
        default: ;
      endcase

      if (swap_volt)
        volt <= saved_volt;
      else if (result_select == RESULT_VOLT)
        volt <= result[VOLT_BITS-1:0];

      if (swap_error)
        error <= saved_error;
      else if (result_select == RESULT_ERROR)
        error <= result[ERROR_W-1:0];
      else if (result_select == RESULT_DIVIDE)
        error <= remainder_next;

      // M squared into saved_volt
      if (state == SQUARE && step == SQUARE_SUM)
        saved_volt <= VOLT_BITS'(|square_full[PRODUCT_W-M_FRAC-1:QUOTIENT_BITS] ? '1
                                                                               : square_full[QUOTIENT_BITS-1:0]);
      else if (save_volt || swap_volt)
        saved_volt <= volt;
      if (save_error || swap_error)
        saved_error <= error;

      if (state == ABSOLUTE)
        negative <= error_positive;
      if (quotient_shift)
        m <= {m[OPERAND_BITS-2:0], quotient_bit && result_select == RESULT_DIVIDE};
      else if (state == SQUARE && step == 5'd0)
        m <= m_held;
      else if (state == BLEND && step == BLEND_SWAP)
        m <= '0;
    end
  end

  // --------------------------------------------------------------------------
  // Code, offset and status
  // --------------------------------------------------------------------------
  // After the rounding steps, volt holds the shifted code of a conversion
  // above VOLT_FRAC, and the complement of the offset steps of a
  // calibration above TRIM_SHIFT. The clock stops with done, so code and
  // status come straight from the held registers.
  logic signed [VOLT_BITS-VOLT_FRAC-1:0]  shifted;
  logic signed [VOLT_BITS-TRIM_SHIFT-1:0] trim;
  logic                                   code_low;
  logic                                   code_high;
  logic                                   trim_held;
  logic [OFFSET_BITS-1:0]                 trim_steps;
  logic                                   timed_out;
  logic                                   timeout_seen;
  logic                                   reported;

  assign shifted    = volt[VOLT_BITS-1:VOLT_FRAC];
  assign code_low   = shifted[$bits(shifted)-1] || !(|shifted);
  assign code_high  = !shifted[$bits(shifted)-1] && |shifted[$bits(shifted)-2:CODE_BITS];
  assign trim       = volt[VOLT_BITS-1:TRIM_SHIFT];
  assign trim_held  = !(&trim[$bits(trim)-1:OFFSET_BITS-1]) && |trim[$bits(trim)-1:OFFSET_BITS-1];
  assign trim_steps = trim_held ? {!trim[$bits(trim)-1], {(OFFSET_BITS - 1){trim[$bits(trim)-1]}}}
                                : ~trim[OFFSET_BITS-1:0];

  assign reported   = done && !timeout_seen;
  assign status[2]  = timeout_seen;
  assign code       = !reported ? '0 :
                      cal_hold  ? {position, trim_steps} :
                      code_low  ? 15'd1 : code_high ? 15'd32767 : shifted[CODE_BITS-1:0];
  assign status[1]  = reported && !cal_hold && (code_low || code_high);
  assign status[0]  = reported && cal_hold && (trim_held || outside);

  assign timed_out = state == WAIT && timer == TIMEOUT;
  assign finishing = (state == FINISH && step == FINISH_ROUND) || timed_out;

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------
  always_ff @(posedge gated_clk or negedge enable) begin
    if (!enable) begin
      state        <= IDLE;
      timer        <= '0;
      run          <= 1'b0;
      fast         <= 1'b0;
      cal_hold     <= 1'b0;
      position     <= '0;
      outside      <= 1'b0;
      offset_hold  <= '0;
      c1_hold      <= '0;
      c2_hold      <= '0;
      search_bin   <= '0;
      search_count <= '0;
      window_done  <= 1'b0;
      timeout_seen <= 1'b0;
      done         <= 1'b0;
    end else begin
      if (state != IDLE && state != HOLD)
        timer <= timer + 12'd1;

      case (state)
        // Registered inputs
        IDLE: begin
          if (enable_sync) begin
            fast        <= range;
            cal_hold    <= cal;
            position    <= proc_code > POSITION_W'(POSITION_MAX) ? POSITION_W'(POSITION_MAX) : proc_code;
            offset_hold <= cal ? '0 : $signed(offset);
            state       <= START;
          end
        end

        // Start delay
        START: begin
          if (timer == 12'(START_WAIT - 1)) begin
            run   <= 1'b1;
            state <= WAIT;
          end
        end

        // Window and time-out
        WAIT: begin
          if (timer == TIMEOUT) begin
            state <= HOLD;
          end else if (stopped_sync) begin
            c1_hold <= r1_count;
            c2_hold <= r2_count;
            state   <= CAPTURE;
          end
        end

        // Counts are held before window_done drops ring_en, which clears the
        // ring-domain counters.
        CAPTURE: begin
          window_done <= 1'b1;
          state       <= DIFFERENCE;
        end

        DIFFERENCE:
          state <= ABSOLUTE;

        ABSOLUTE: begin
          timer <= '0;
          state <= DIVIDE;
        end

        DIVIDE: begin
          if (step == DIVIDE_LAST) begin
            timer <= '0;
            state <= SQUARE;
          end
        end

        SQUARE: begin
          if (step == SQUARE_SUM) begin
            timer        <= '0;
            search_bin   <= '0;
            search_count <= '0;
            if (cal_hold)
              state <= NODE;
            else
              state <= PROBE;
          end
        end

        // Node search, held at the end nodes
        NODE: begin
          if (step <= NODE_SEGMENT_LAST && step_odd && segment_trial <= BIN_W'(TEMP_BINS - 2) &&
              !result[ALU_W-1])
            search_bin <= segment_trial;
          if (step == NODE_GAP) begin
            timer <= '0;
            if (!positive) begin
              if (search_count == '0) begin
                position   <= '0;
                outside    <= result[ERROR_W-1];
                search_bin <= '0;
                state      <= PROBE;
              end else begin
                state <= QUARTER;
              end
            end else if (search_count == NODE_BITS'(NODES - 1)) begin
              position     <= POSITION_W'(POSITION_MAX);
              outside      <= 1'b1;
              search_bin   <= '0;
              search_count <= '0;
              state        <= PROBE;
            end else begin
              search_bin   <= '0;
              search_count <= search_count + 1'b1;
            end
          end
        end

        // Quarters of a node: the rounded 4 g_prev / span is (8 g_prev / span
        // + 1) / 2, from the quotient bits shifted into position.
        QUARTER: begin
          if (result_select == RESULT_DIVIDE)
            position <= {position[POSITION_W-2:0], quotient_bit};
          if (step == QUARTER_POSITION) begin
            position     <= {search_count - 1'b1, {FRACTION_BITS{1'b0}}}
                            + POSITION_W'((position[QUARTER_W-1:0] + 1'b1) >> 1);
            timer        <= '0;
            search_bin   <= '0;
            search_count <= '0;
            state        <= PROBE;
          end
        end

        // Four trials, then the bin above or the lower bin again
        PROBE: begin
          if (step == PROBE_RESIDUAL) begin
            timer <= '0;
            if (search_count <= TRIAL_LAST && positive)
              search_bin <= probe_bin;
            if (search_count < TRIAL_LAST) begin
              search_count <= search_count + 1'b1;
            end else if (search_count == TRIAL_LAST) begin
              if (positive && probe_bin == BIN_W'(TEMP_BINS - 1))
                state <= FINISH;
              else if (positive)
                search_count <= AGAIN_UPPER;
              else
                search_count <= AGAIN_LOWER;
            end else if (search_count == AGAIN_LOWER && !positive) begin
              state <= FINISH;
            end else begin
              state <= BLEND;
            end
          end
        end

        BLEND: begin
          if (step == BLEND_SUM) begin
            timer <= '0;
            state <= FINISH;
          end
        end

        // Code ready after rounding
        FINISH: begin
          if (step == FINISH_ROUND) begin
            done  <= 1'b1;
            state <= HOLD;
          end
        end

        HOLD: ;

        default:
          state <= HOLD;
      endcase

      // Time-out: code 0, status 4
      if (timed_out) begin
        window_done  <= 1'b1;
        timeout_seen <= 1'b1;
        done         <= 1'b1;
      end
    end
  end

endmodule
