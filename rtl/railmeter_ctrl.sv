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
  localparam int COUNT_W     = 13;
  localparam int PRODUCT_W   = 2 * OPERAND_W;
  localparam int VOLT_W      = 32;
  localparam int RATIO_W     = 24;
  localparam int RESIDUAL_W  = 26;
  localparam int TEMP_W      = $clog2(TEMP_BINS);
  localparam int RAW_W       = VOLT_W - VOLT_FRAC;
  localparam int START_WAIT  = 8;

  localparam logic [11:0]                   TIMEOUT      = 12'd4095;
  localparam logic signed [VOLT_W-1:0]      VOLT_REF     = VOLT_W'(CODE_REF) <<< VOLT_FRAC;
  localparam logic signed [VOLT_W-1:0]      OPERAND_HIGH = (VOLT_W'(1) <<< (OPERAND_W - 1)) - 1;
  localparam logic signed [VOLT_W-1:0]      OPERAND_LOW  = -(VOLT_W'(1) <<< (OPERAND_W - 1));
  localparam logic signed [RAW_W+1:0]       CODE_HIGH    = 32767;
  localparam logic signed [RAW_W+1:0]       CODE_LOW     = 1;
  localparam logic signed [RAW_W+1:0]       TRIM_HIGH    = (1 <<< (OFFSET_BITS - 1)) - 1;
  localparam logic signed [RAW_W+1:0]       TRIM_LOW     = -(1 <<< (OFFSET_BITS - 1));
  localparam int                            WIDE_W       = GAP_W + 4;

  typedef enum logic [4:0] {
    IDLE,
    START_DELAY,
    WAIT_STARTED,
    WAIT_STOPPED,
    CAPTURED,
    DIVIDE,
    SQUARE,
    SQUARE_WAIT,
    SEARCH,
    GAP,
    GAP_WAIT,
    BIN_LOAD,
    BIN_VOLT,
    BIN_VOLT_WAIT,
    BIN_CURVE,
    BIN_CURVE_WAIT,
    BIN_R1,
    BIN_R1_WAIT,
    SHARE,
    SHARE_WAIT,
    BLEND,
    BLEND_WAIT,
    FINISH,
    HOLD
  } state_t;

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
  logic               run;
  logic               fast;
  logic               gate;
  logic               ref_started;
  logic               ref_stopped;
  logic [COUNT_W-1:0] r1_count;
  logic [COUNT_W-1:0] r2_count;
  logic               r1_started;
  logic               r1_stopped;
  logic               r2_started;
  logic               r2_stopped;

  rm_ref_window u_ref (
    .ref_clk (ref_clk),
    .ring_en (ring_en),
    .run     (run),
    .fast    (fast),
    .gate    (gate),
    .started (ref_started),
    .stopped (ref_stopped)
  );

  rm_ring_counter #(.WIDTH(COUNT_W)) u_r1 (
    .ring_clk (r1_clk),
    .ring_en  (ring_en),
    .gate     (gate),
    .count    (r1_count),
    .started  (r1_started),
    .stopped  (r1_stopped)
  );

  rm_ring_counter #(.WIDTH(COUNT_W)) u_r2 (
    .ring_clk (r2_clk),
    .ring_en  (ring_en),
    .gate     (gate),
    .count    (r2_count),
    .started  (r2_started),
    .stopped  (r2_stopped)
  );

  // --------------------------------------------------------------------------
  // Flag synchronisers
  // --------------------------------------------------------------------------
  logic [2:0] started_sync;
  logic [2:0] stopped_sync;

  rm_sync2 #(.WIDTH(6)) u_flag_sync (
    .clk     (gated_clk),
    .clear_n (enable),
    .d       ({ref_started, r1_started, r2_started, ref_stopped, r1_stopped, r2_stopped}),
    .q       ({started_sync, stopped_sync})
  );

  // --------------------------------------------------------------------------
  // Shared arithmetic units
  // --------------------------------------------------------------------------
  logic                           divide_start;
  logic                           divide_done;
  logic [QUOTIENT_W-1:0]          quotient;
  logic                           share_start;
  logic                           share_done;
  logic [SHARE_W-1:0]             share_quotient;
  logic                           multiply_start;
  logic signed [OPERAND_W-1:0]    multiply_a;
  logic signed [OPERAND_W-1:0]    multiply_b;
  logic                           multiply_done;
  logic signed [PRODUCT_W-1:0]    product;

  logic [COUNT_W-1:0]             c1_hold;
  logic [COUNT_W-1:0]             c2_hold;

  rm_divider #(
    .COUNT_W    (COUNT_W),
    .FRAC       (M_FRAC),
    .QUOTIENT_W (QUOTIENT_W)
  ) u_divider (
    .clk      (gated_clk),
    .clear_n  (enable),
    .start    (divide_start),
    .dividend (c1_hold >= c2_hold ? c1_hold - c2_hold : c2_hold - c1_hold),
    .divisor  (c1_hold),
    .done     (divide_done),
    .quotient (quotient)
  );

  rm_multiplier #(.WIDTH(OPERAND_W), .DIGIT(12)) u_multiplier (
    .clk     (gated_clk),
    .clear_n (enable),
    .start   (multiply_start),
    .a       (multiply_a),
    .b       (multiply_b),
    .done    (multiply_done),
    .product (product)
  );

  // --------------------------------------------------------------------------
  // Registers
  // --------------------------------------------------------------------------
  state_t                         state;
  logic [11:0]                    timer;
  logic                           cal_hold;
  logic [POSITION_W-1:0]          position_hold;
  logic signed [OFFSET_BITS-1:0]  offset_hold;
  logic signed [OPERAND_W-1:0]    m;
  logic signed [OPERAND_W-1:0]    m_square;
  logic [POSITION_W-1:0]          position;
  logic                           outside;
  logic [NODE_BITS-1:0]           search_node;
  logic [TEMP_W-1:0]              segment;
  logic [TEMP_W-1:0]              probe;
  logic signed [GAP_W-1:0]        previous_gap;
  logic [TEMP_W-1:0]              temperature_bin;
  logic signed [VOLT_W-1:0]       high_slope;
  logic signed [VOLT_W-1:0]       high_curve;
  logic signed [VOLT_W-1:0]       high_intercept;
  logic signed [VOLT_W-1:0]       high_r1_ref;
  logic signed [VOLT_W-1:0]       high_r1_per_volt;
  logic signed [VOLT_W-1:0]       volt;
  logic signed [VOLT_W-1:0]       best_volt;
  logic                           found;
  logic                           blend;
  logic signed [VOLT_W-1:0]       previous_volt;
  logic signed [RESIDUAL_W-1:0]   previous_error;
  logic signed [VOLT_W-1:0]       low_volt;
  logic signed [RESIDUAL_W-1:0]   low_error;
  logic signed [VOLT_W-1:0]       high_volt;
  logic signed [RESIDUAL_W-1:0]   high_error;
  logic [SHARE_W-1:0]             share;

  // --------------------------------------------------------------------------
  // Interpolation divider
  // --------------------------------------------------------------------------
  // Share of the upper bin: the low residual over the residual step between
  // the two bins, both positive.
  logic [RESIDUAL_W:0]            share_dividend;
  logic [RESIDUAL_W:0]            share_divisor;

  assign share_dividend = (RESIDUAL_W + 1)'(low_error);
  assign share_divisor  = (RESIDUAL_W + 1)'(low_error) - (RESIDUAL_W + 1)'(high_error);

  rm_divider #(
    .COUNT_W    (RESIDUAL_W + 1),
    .FRAC       (SHARE_FRAC),
    .QUOTIENT_W (SHARE_W)
  ) u_share (
    .clk      (gated_clk),
    .clear_n  (enable),
    .start    (share_start),
    .dividend (share_dividend),
    .divisor  (share_divisor),
    .done     (share_done),
    .quotient (share_quotient)
  );

  // --------------------------------------------------------------------------
  // Datapath
  // --------------------------------------------------------------------------
  logic [INDEX_W-1:0]             index;
  logic                           load_high;
  logic [NODE_BITS-1:0]           node_low;
  logic [NODE_BITS-1:0]           node_high;
  logic [FRACTION_BITS-1:0]       fraction;
  logic [NODE_BITS-1:0]           node;
  logic [TEMP_W-1:0]              bin;
  logic [TEMP_W-1:0]              trial;
  logic signed [VOLT_W-1:0]       slope_blend;
  logic signed [VOLT_W-1:0]       curve_blend;
  logic signed [VOLT_W-1:0]       intercept_blend;
  logic signed [VOLT_W-1:0]       r1_ref_blend;
  logic signed [VOLT_W-1:0]       r1_per_volt_blend;
  logic signed [RATIO_W-1:0]      along;
  logic signed [GAP_W-1:0]        gap;
  logic signed [WIDE_W-1:0]       eight_gaps;
  logic signed [WIDE_W-1:0]       span;
  logic [2:0]                     quarters;
  logic [POSITION_W-1:0]          bracket;
  logic signed [RAW_W+1:0]        trim_steps;
  logic                           trim_held;
  logic signed [RATIO_W-1:0]      r1_measured;
  logic signed [RATIO_W-1:0]      r2_measured;
  logic signed [VOLT_W-1:0]       volt_next;
  logic signed [VOLT_W-1:0]       volt_curved;
  logic signed [PRODUCT_W-1:0]    square_full;
  logic signed [VOLT_W-1:0]       volt_delta;
  logic signed [OPERAND_W-1:0]    volt_operand;
  logic signed [RESIDUAL_W-1:0]   r1_line;
  logic signed [RESIDUAL_W-1:0]   r1_error;
  logic                           crossing;
  logic signed [VOLT_W-1:0]       blend_delta;
  logic signed [OPERAND_W-1:0]    blend_operand;
  logic signed [RAW_W+1:0]        raw;
  logic signed [RAW_W+1:0]        shifted;
  logic signed [RAW_W+1:0]        trimmed;
  logic                           timed_out;

  // --------------------------------------------------------------------------
  // Table index and node blend
  // --------------------------------------------------------------------------
  // A conversion reads the upper node's fields in BIN_LOAD and the lower
  // node's in the states after it, which use the blend of the two by the
  // fraction in quarters. The calibration search reads one node at a time.
  function automatic logic signed [VOLT_W-1:0] node_blend(input logic signed [VOLT_W-1:0] low,
                                                          input logic signed [VOLT_W-1:0] high,
                                                          input logic [FRACTION_BITS-1:0] share);
    logic signed [VOLT_W+2:0] step;
    logic signed [VOLT_W+2:0] scaled;
    step   = (VOLT_W + 3)'(high) - (VOLT_W + 3)'(low);
    scaled = (share[0] ? step : '0) + (share[1] ? step <<< 1 : '0);
    return low + VOLT_W'(scaled >>> FRACTION_BITS);
  endfunction

  assign node_low  = position[POSITION_W-1:FRACTION_BITS];
  assign fraction  = position[FRACTION_BITS-1:0];
  assign node_high = node_low == NODE_BITS'(NODES - 1) ? node_low : node_low + 1'b1;
  assign trial     = segment + probe;

  always_comb begin
    node = node_low;
    bin  = temperature_bin;
    if (state == SEARCH) begin
      node = search_node;
      bin  = trial;
    end else if (state == GAP || state == GAP_WAIT) begin
      node = search_node;
      bin  = segment;
    end else if (load_high) begin
      node = node_high;
    end
  end

  assign index = {node, bin};
  assign load_high = state == BIN_LOAD;

  assign slope_blend       = node_blend(VOLT_W'(rm_slope(index)), high_slope, fraction);
  assign curve_blend       = node_blend(VOLT_W'(rm_curve(index)), high_curve, fraction);
  assign intercept_blend   = node_blend(VOLT_W'(rm_intercept(index)), high_intercept, fraction);
  assign r1_ref_blend      = node_blend(VOLT_W'(rm_r1_ref(index)), high_r1_ref, fraction);
  assign r1_per_volt_blend = node_blend(VOLT_W'(rm_r1_per_volt(index)), high_r1_per_volt, fraction);

  // Ratios C/N with RATIO_FRAC fraction bits need only a shift.
  assign r1_measured = fast ? RATIO_W'(c1_hold) << (RATIO_FRAC - 7)
                            : RATIO_W'(c1_hold) << (RATIO_FRAC - 10);
  assign r2_measured = fast ? RATIO_W'(c2_hold) << (RATIO_FRAC - 7)
                            : RATIO_W'(c2_hold) << (RATIO_FRAC - 10);

  assign volt_next    = intercept_blend + VOLT_W'(product >>> VOLT_SHIFT);
  assign volt_curved  = volt + VOLT_W'(product >>> CURVE_SHIFT);
  assign square_full  = product >>> M_FRAC;
  assign volt_delta   = volt - VOLT_REF;
  assign volt_operand = volt_delta > OPERAND_HIGH ? OPERAND_HIGH[OPERAND_W-1:0] :
                        volt_delta < OPERAND_LOW  ? OPERAND_LOW[OPERAND_W-1:0]  :
                                                    volt_delta[OPERAND_W-1:0];

  assign r1_line  = RESIDUAL_W'(r1_ref_blend) + RESIDUAL_W'(product >>> R1_SHIFT);
  assign r1_error = RESIDUAL_W'(r1_measured) - r1_line;
  assign crossing = !found && r1_error <= 0;

  assign blend_delta   = high_volt - low_volt;
  assign blend_operand = blend_delta > OPERAND_HIGH ? OPERAND_HIGH[OPERAND_W-1:0] :
                         blend_delta < OPERAND_LOW  ? OPERAND_LOW[OPERAND_W-1:0]  :
                                                      blend_delta[OPERAND_W-1:0];

  // Calibration search: the bin k of a node's curve whose segment to k + 1
  // holds R1, by four probes of 8, 4, 2 and 1 bins, then the gap of R2 from
  // the curve at the same R1. A point between two nodes takes the share of
  // the gap in quarters, rounded, from 8 gap against 1, 3, 5 and 7 spans.
  assign along      = r1_measured - RATIO_W'(rm_r1_ref(index));
  assign gap        = GAP_W'(r2_measured) - GAP_W'(rm_r2_ref(index)) - GAP_W'(product >>> R2_SLOPE_FRAC);
  assign eight_gaps = WIDE_W'(previous_gap) <<< 3;
  assign span       = WIDE_W'(previous_gap) - WIDE_W'(gap);
  assign quarters   = 3'(eight_gaps >= span) + 3'(eight_gaps >= span + (span <<< 1))
                    + 3'(eight_gaps >= span + (span <<< 2)) + 3'(eight_gaps >= (span <<< 3) - span);
  assign bracket    = {search_node - 1'b1, {FRACTION_BITS{1'b0}}} + POSITION_W'(quarters);

  assign raw        = (RAW_W + 2)'((best_volt + (VOLT_W'(1) <<< (VOLT_FRAC - 1))) >>> VOLT_FRAC);
  assign shifted    = raw + ((RAW_W + 2)'(offset_hold) <<< OFFSET_SHIFT);
  assign trimmed    = (RAW_W + 2)'(CODE_REF) - raw;
  assign trim_steps = (trimmed + (RAW_W + 2)'(1 <<< (OFFSET_SHIFT - 1))) >>> OFFSET_SHIFT;
  assign trim_held  = trim_steps > TRIM_HIGH || trim_steps < TRIM_LOW;

  // Conditions raising done on the next edge
  assign timed_out = (state == WAIT_STARTED || state == WAIT_STOPPED) && timer == TIMEOUT;
  assign finishing = state == FINISH || timed_out;

  // A blend lies between two table entries of OPERAND_W bits, so it fits them.
  logic signed [OPERAND_W-1:0]    slope_operand;
  logic signed [OPERAND_W-1:0]    curve_operand;
  logic signed [OPERAND_W-1:0]    r1_per_volt_operand;

  assign slope_operand       = slope_blend[OPERAND_W-1:0];
  assign curve_operand       = curve_blend[OPERAND_W-1:0];
  assign r1_per_volt_operand = r1_per_volt_blend[OPERAND_W-1:0];

  always_comb begin
    multiply_a = '0;
    multiply_b = '0;
    case (state)
      SQUARE: begin
        multiply_a = m;
        multiply_b = m;
      end
      GAP: begin
        multiply_a = rm_r2_per_r1(index);
        multiply_b = along;
      end
      BIN_VOLT: begin
        multiply_a = slope_operand;
        multiply_b = m;
      end
      BIN_CURVE: begin
        multiply_a = curve_operand;
        multiply_b = m_square;
      end
      BIN_R1: begin
        multiply_a = r1_per_volt_operand;
        multiply_b = volt_operand;
      end
      BLEND: begin
        multiply_a = blend_operand;
        multiply_b = OPERAND_W'(share);
      end
      default: ;
    endcase
  end

  assign multiply_start = state == SQUARE || state == GAP || state == BIN_VOLT || state == BIN_CURVE ||
                          state == BIN_R1 || state == BLEND;
  assign divide_start   = state == CAPTURED;
  assign share_start    = state == SHARE && blend;

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------
  always_ff @(posedge gated_clk or negedge enable) begin
    if (!enable) begin
      state         <= IDLE;
      timer         <= '0;
      run           <= 1'b0;
      fast          <= 1'b0;
      cal_hold      <= 1'b0;
      position_hold <= '0;
      offset_hold   <= '0;
      c1_hold       <= '0;
      c2_hold       <= '0;
      m             <= '0;
      m_square      <= '0;
      position      <= '0;
      outside       <= 1'b0;
      search_node   <= '0;
      segment       <= '0;
      probe         <= '0;
      previous_gap  <= '0;
      temperature_bin   <= '0;
      high_slope       <= '0;
      high_curve       <= '0;
      high_intercept   <= '0;
      high_r1_ref      <= '0;
      high_r1_per_volt <= '0;
      volt          <= '0;
      best_volt     <= '0;
      found         <= 1'b0;
      blend         <= 1'b0;
      previous_volt <= '0;
      previous_error <= '0;
      low_volt      <= '0;
      low_error     <= '0;
      high_volt     <= '0;
      high_error    <= '0;
      share         <= '0;
      window_done   <= 1'b0;
      code          <= '0;
      status        <= '0;
      done          <= 1'b0;
    end else begin
      if (state == START_DELAY || state == WAIT_STARTED || state == WAIT_STOPPED)
        timer <= timer + 12'd1;

      case (state)
        IDLE: begin
          if (enable_sync) begin
            fast        <= range;
            cal_hold    <= cal;
            position_hold <= proc_code > POSITION_W'(POSITION_MAX) ? POSITION_W'(POSITION_MAX) : proc_code;
            offset_hold   <= cal ? '0 : $signed(offset);
            state       <= START_DELAY;
          end
        end

        START_DELAY: begin
          if (timer == 12'(START_WAIT - 1)) begin
            run   <= 1'b1;
            state <= WAIT_STARTED;
          end
        end

        WAIT_STARTED: begin
          if (timer == TIMEOUT)
            state <= HOLD;
          else if (&started_sync)
            state <= WAIT_STOPPED;
        end

        WAIT_STOPPED: begin
          if (timer == TIMEOUT) begin
            state <= HOLD;
          end else if (&stopped_sync) begin
            c1_hold <= r1_count;
            c2_hold <= r2_count;
            state   <= CAPTURED;
          end
        end

        // Counts are held before window_done drops ring_en, which clears the
        // ring-domain counters.
        CAPTURED: begin
          window_done <= 1'b1;
          state       <= DIVIDE;
        end

        DIVIDE: begin
          if (divide_done) begin
            m               <= c2_hold > c1_hold ? -$signed({1'b0, quotient}) : $signed({1'b0, quotient});
            position        <= position_hold;
            temperature_bin <= '0;
            search_node     <= '0;
            segment         <= '0;
            probe           <= TEMP_W'(TEMP_BINS / 2);
            state           <= SQUARE;
          end
        end

        SQUARE:
          state <= SQUARE_WAIT;

        // M squared is held to the operand range, as the model does.
        SQUARE_WAIT: begin
          if (multiply_done) begin
            m_square <= square_full > PRODUCT_W'(OPERAND_HIGH) ? OPERAND_HIGH[OPERAND_W-1:0]
                                                               : square_full[OPERAND_W-1:0];
            if (cal_hold)
              state <= SEARCH;
            else
              state <= BIN_LOAD;
          end
        end

        // One probe a cycle; the last bin has no segment of its own.
        SEARCH: begin
          if (trial <= TEMP_W'(TEMP_BINS - 2) && RATIO_W'(rm_r1_ref(index)) <= r1_measured)
            segment <= trial;
          probe <= probe >> 1;
          if (probe == TEMP_W'(1))
            state <= GAP;
        end

        GAP:
          state <= GAP_WAIT;

        // The gap falls from node to node. The first node at or below zero
        // and the node before it bracket the point; a point below node 0 or
        // above node 7 is held there and reported.
        GAP_WAIT: begin
          if (multiply_done) begin
            if (gap <= 0) begin
              position <= search_node == '0 ? '0 : bracket;
              outside  <= search_node == '0 && gap < 0;
              state    <= BIN_LOAD;
            end else if (search_node == NODE_BITS'(NODES - 1)) begin
              position <= POSITION_W'(POSITION_MAX);
              outside  <= 1'b1;
              state    <= BIN_LOAD;
            end else begin
              previous_gap <= gap;
              search_node  <= search_node + 1'b1;
              segment      <= '0;
              probe        <= TEMP_W'(TEMP_BINS / 2);
              state        <= SEARCH;
            end
          end
        end

        BIN_LOAD: begin
          high_slope       <= VOLT_W'(rm_slope(index));
          high_curve       <= VOLT_W'(rm_curve(index));
          high_intercept   <= VOLT_W'(rm_intercept(index));
          high_r1_ref      <= VOLT_W'(rm_r1_ref(index));
          high_r1_per_volt <= VOLT_W'(rm_r1_per_volt(index));
          state            <= BIN_VOLT;
        end

        BIN_VOLT:
          state <= BIN_VOLT_WAIT;

        BIN_VOLT_WAIT: begin
          if (multiply_done) begin
            volt  <= volt_next;
            state <= BIN_CURVE;
          end
        end

        BIN_CURVE:
          state <= BIN_CURVE_WAIT;

        BIN_CURVE_WAIT: begin
          if (multiply_done) begin
            volt  <= volt_curved;
            state <= BIN_R1;
          end
        end

        BIN_R1:
          state <= BIN_R1_WAIT;

        // The residual falls with the bin. The first bin at or below zero
        // and the bin before it are blended at the zero; bin 0 stands alone
        // when it is already there, and the last bin when none is.
        BIN_R1_WAIT: begin
          if (multiply_done) begin
            if (crossing) begin
              found <= 1'b1;
              if (temperature_bin == '0) begin
                best_volt <= volt;
              end else begin
                blend      <= 1'b1;
                low_volt   <= previous_volt;
                low_error  <= previous_error;
                high_volt  <= volt;
                high_error <= r1_error;
              end
            end else if (!found) begin
              previous_volt  <= volt;
              previous_error <= r1_error;
              best_volt      <= volt;
            end
            if (crossing || temperature_bin == TEMP_W'(TEMP_BINS - 1))
              state <= SHARE;
            else begin
              temperature_bin <= temperature_bin + 1'b1;
              state           <= BIN_LOAD;
            end
          end
        end

        SHARE:
          if (blend)
            state <= SHARE_WAIT;
          else
            state <= FINISH;

        SHARE_WAIT: begin
          if (share_done) begin
            share <= share_quotient;
            state <= BLEND;
          end
        end

        BLEND:
          state <= BLEND_WAIT;

        BLEND_WAIT: begin
          if (multiply_done) begin
            best_volt <= low_volt + VOLT_W'(product >>> SHARE_FRAC);
            state     <= FINISH;
          end
        end

        FINISH: begin
          if (cal_hold) begin
            code[14:OFFSET_BITS]  <= position;
            code[OFFSET_BITS-1:0] <= trim_steps > TRIM_HIGH ? TRIM_HIGH[OFFSET_BITS-1:0] :
                                     trim_steps < TRIM_LOW  ? TRIM_LOW[OFFSET_BITS-1:0]  :
                                                              trim_steps[OFFSET_BITS-1:0];
            status[0] <= trim_held || outside;
          end else begin
            code <= shifted > CODE_HIGH ? 15'd32767 :
                    shifted < CODE_LOW  ? 15'd1 : shifted[14:0];
            status[1] <= shifted > CODE_HIGH || shifted < CODE_LOW;
          end
          done  <= 1'b1;
          state <= HOLD;
        end

        HOLD: ;

        default:
          state <= HOLD;
      endcase

      // A time-out leaves code at 0 and reports done with window_done.
      if (timed_out) begin
        window_done <= 1'b1;
        status[2]   <= 1'b1;
        done        <= 1'b1;
      end
    end
  end

endmodule
