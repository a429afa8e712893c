// ============================================================================
// rm_tables_pkg.sv    generated tables of the conversion controller
//
// Generated file, do not edit. Rebuild with `make -j3 population`, `make ring-spread`
// (the mismatch members) and `make tables`, population and tables with
// RING_NETLISTS=build/extracted when the tables are to follow the drawn rings.
// Command  python3 tables/rm_tables.py --out rtl/rm_tables_pkg.sv build/population/training_extracted.csv --members build/spread/tt/spec/model/tt_sample_9/ring_table.csv build/spread/tt/spec/model/tt_sample_10/ring_table.csv build/spread/tt/spec/model/tt_sample_11/ring_table.csv build/spread/tt/spec/model/tt_sample_12/ring_table.csv build/spread/tt/spec/model/tt_sample_13/ring_table.csv build/spread/tt/spec/model/tt_sample_14/ring_table.csv build/spread/tt/spec/model/tt_sample_15/ring_table.csv build/spread/tt/spec/model/tt_sample_16/ring_table.csv build/spread/tt/spec/model/tt_sample_17/ring_table.csv build/spread/tt/spec/model/tt_sample_18/ring_table.csv build/spread/tt/spec/model/tt_sample_19/ring_table.csv build/spread/tt/spec/model/tt_sample_20/ring_table.csv build/spread/tt/spec/model/tt_sample_21/ring_table.csv build/spread/tt/spec/model/tt_sample_22/ring_table.csv build/spread/tt/spec/model/tt_sample_23/ring_table.csv build/spread/tt/spec/model/tt_sample_24/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_9/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_10/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_11/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_12/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_13/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_14/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_15/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_16/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_17/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_18/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_19/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_20/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_21/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_22/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_23/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_24/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_9/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_10/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_11/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_12/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_13/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_14/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_15/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_16/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_17/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_18/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_19/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_20/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_21/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_22/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_23/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_24/ring_table.csv
// Input    build/population/training_extracted.csv  sha256 9e89ea8a71b70f7b
// Input    build/spread/tt/spec/model/tt_sample_9/ring_table.csv  sha256 0275b14d8f7e786c
// Input    build/spread/tt/spec/model/tt_sample_10/ring_table.csv  sha256 d2161d3066774046
// Input    build/spread/tt/spec/model/tt_sample_11/ring_table.csv  sha256 e855eb165c6502ec
// Input    build/spread/tt/spec/model/tt_sample_12/ring_table.csv  sha256 ab465a757f4b4ca9
// Input    build/spread/tt/spec/model/tt_sample_13/ring_table.csv  sha256 39e3fa805ba8e7b7
// Input    build/spread/tt/spec/model/tt_sample_14/ring_table.csv  sha256 8aef0a3ed3616376
// Input    build/spread/tt/spec/model/tt_sample_15/ring_table.csv  sha256 7eb72da6e6ac3fa7
// Input    build/spread/tt/spec/model/tt_sample_16/ring_table.csv  sha256 86e6c3a072c6faee
// Input    build/spread/tt/spec/model/tt_sample_17/ring_table.csv  sha256 9215d55752c9cc02
// Input    build/spread/tt/spec/model/tt_sample_18/ring_table.csv  sha256 3ec4a5e9c4e1e75b
// Input    build/spread/tt/spec/model/tt_sample_19/ring_table.csv  sha256 e26965a8b63ca8ae
// Input    build/spread/tt/spec/model/tt_sample_20/ring_table.csv  sha256 6084baea83ac5c5f
// Input    build/spread/tt/spec/model/tt_sample_21/ring_table.csv  sha256 6832b0ec615e3580
// Input    build/spread/tt/spec/model/tt_sample_22/ring_table.csv  sha256 8b958a7ae242b410
// Input    build/spread/tt/spec/model/tt_sample_23/ring_table.csv  sha256 1bbd35a176d9c30b
// Input    build/spread/tt/spec/model/tt_sample_24/ring_table.csv  sha256 f65ce44b5517f58f
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_9/ring_table.csv  sha256 ce7a5ecead80e1dc
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_10/ring_table.csv  sha256 455a3134e5d1be62
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_11/ring_table.csv  sha256 670eb7893a604c8e
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_12/ring_table.csv  sha256 25699a8bae3913f4
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_13/ring_table.csv  sha256 8a98763837253630
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_14/ring_table.csv  sha256 23103fb917f1bcad
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_15/ring_table.csv  sha256 afd0567d28ef8fa4
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_16/ring_table.csv  sha256 a83c0d24cddeab5e
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_17/ring_table.csv  sha256 abf2680596ff0301
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_18/ring_table.csv  sha256 d53c1e74756541f0
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_19/ring_table.csv  sha256 257efd4c88e39bee
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_20/ring_table.csv  sha256 f3d7f1d490c436af
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_21/ring_table.csv  sha256 0b8108767ed44663
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_22/ring_table.csv  sha256 8929dcaaa7d809a6
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_23/ring_table.csv  sha256 be172368567675f8
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_24/ring_table.csv  sha256 b88c50dfc58afd13
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_9/ring_table.csv  sha256 1fbd600daba0f756
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_10/ring_table.csv  sha256 6145798306a2ebe7
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_11/ring_table.csv  sha256 5ac8d1917a88bc9f
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_12/ring_table.csv  sha256 4464697bc170c85f
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_13/ring_table.csv  sha256 430f018009e9b457
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_14/ring_table.csv  sha256 158020b8df321504
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_15/ring_table.csv  sha256 1b3da2e5751c62aa
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_16/ring_table.csv  sha256 1bb9a9ece0f4b0a3
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_17/ring_table.csv  sha256 465068ac925fc722
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_18/ring_table.csv  sha256 9a854bc599e0c2bd
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_19/ring_table.csv  sha256 f832b26cce9f1c55
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_20/ring_table.csv  sha256 ba16a4239ae0d442
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_21/ring_table.csv  sha256 5da8334a44346dc8
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_22/ring_table.csv  sha256 d53db88d960f398c
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_23/ring_table.csv  sha256 018078686d0f68c4
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_24/ring_table.csv  sha256 94219f8a36587b3c
// Node 0   coordinate -2
// Node 1   coordinate -1
// Node 2   coordinate +0, ss
// Node 3   coordinate +1
// Node 4   coordinate +2, tt
// Node 5   coordinate +3
// Node 6   coordinate +4, ff
// Node 7   coordinate +5
// Member lv_tt_hv_ss_res_bcs at coordinate -2.05 (-2.06 to -2.04)
// Member ss_res_typ at coordinate -0.80 (-0.83 to -0.78)
// Member mid_ss_res_bcs at coordinate -0.43 (-0.58 to -0.21)
// Member ss_cold_sample_12 at coordinate -0.34 (-0.39 to -0.30)
// Member ss_cold_sample_20 at coordinate -0.18 (-0.21 to -0.16)
// Member ss_cold_sample_10 at coordinate -0.17 (-0.21 to -0.15)
// Member ss_cold_sample_18 at coordinate -0.11 (-0.13 to -0.09)
// Member ss_cold_sample_21 at coordinate -0.09 (-0.10 to -0.08)
// Member draw_4 at coordinate -0.07 (-0.27 to +0.22)
// Member ss_cold_sample_15 at coordinate -0.06 (-0.08 to -0.05)
// Member ss_cold_sample_11 at coordinate -0.06 (-0.10 to -0.04)
// Member ss_cold_sample_14 at coordinate +0.00 (-0.03 to +0.02)
// Member ss_cold_sample_9 at coordinate +0.04 (+0.03 to +0.05)
// Member ss_cold_sample_13 at coordinate +0.07 (+0.05 to +0.08)
// Member ss_cold_sample_17 at coordinate +0.14 (+0.10 to +0.16)
// Member ss_cold_sample_16 at coordinate +0.17 (+0.12 to +0.20)
// Member ss_cold_sample_23 at coordinate +0.19 (+0.15 to +0.22)
// Member ss_cold_sample_22 at coordinate +0.21 (+0.18 to +0.24)
// Member ss_cold_sample_19 at coordinate +0.26 (+0.21 to +0.31)
// Member ss_cold_sample_24 at coordinate +0.35 (+0.30 to +0.40)
// Member mid_ss at coordinate +0.93 (+0.90 to +0.98)
// Member tt_res_bcs at coordinate +0.98 (+0.79 to +1.21)
// Member draw_8 at coordinate +1.50 (+1.49 to +1.53)
// Member lv_ff_hv_tt_res_wcs at coordinate +1.60 (+1.47 to +1.79)
// Member tt_sample_12 at coordinate +1.64 (+1.61 to +1.66)
// Member tt_sample_20 at coordinate +1.81 (+1.79 to +1.82)
// Member tt_sample_10 at coordinate +1.85 (+1.84 to +1.87)
// Member tt_sample_18 at coordinate +1.88 (+1.86 to +1.89)
// Member draw_5 at coordinate +1.91 (+1.87 to +1.95)
// Member tt_sample_21 at coordinate +1.91 (+1.90 to +1.93)
// Member draw_7 at coordinate +1.91 (+1.89 to +1.94)
// Member tt_sample_15 at coordinate +1.94 (+1.92 to +1.96)
// Member tt_sample_11 at coordinate +1.94 (+1.92 to +1.97)
// Member draw_1 at coordinate +1.96 (+1.91 to +2.02)
// Member tt_sample_14 at coordinate +2.03 (+1.99 to +2.06)
// Member tt_sample_9 at coordinate +2.06 (+2.04 to +2.08)
// Member tt_sample_13 at coordinate +2.07 (+2.04 to +2.09)
// Member tt_sample_17 at coordinate +2.16 (+2.13 to +2.18)
// Member tt_sample_16 at coordinate +2.18 (+2.15 to +2.20)
// Member tt_sample_22 at coordinate +2.24 (+2.22 to +2.26)
// Member tt_sample_23 at coordinate +2.25 (+2.22 to +2.27)
// Member tt_sample_19 at coordinate +2.27 (+2.24 to +2.30)
// Member draw_2 at coordinate +2.30 (+2.27 to +2.34)
// Member tt_sample_24 at coordinate +2.38 (+2.36 to +2.40)
// Member draw_9 at coordinate +2.47 (+2.45 to +2.49)
// Member lv_ss_hv_tt_res_bcs at coordinate +2.70 (+2.57 to +2.84)
// Member draw_6 at coordinate +2.75 (+2.72 to +2.79)
// Member tt_res_wcs at coordinate +2.78 (+2.65 to +2.93)
// Member draw_3 at coordinate +2.92 (+2.87 to +2.97)
// Member mid_ff at coordinate +3.05 (+3.01 to +3.11)
// Member draw_10 at coordinate +3.50 (+3.39 to +3.66)
// Member ff_hot_sample_12 at coordinate +3.68 (+3.63 to +3.73)
// Member ff_hot_sample_20 at coordinate +3.84 (+3.81 to +3.85)
// Member ff_hot_sample_18 at coordinate +3.89 (+3.87 to +3.90)
// Member ff_hot_sample_10 at coordinate +3.89 (+3.87 to +3.91)
// Member ff_hot_sample_21 at coordinate +3.93 (+3.91 to +3.95)
// Member mid_ff_res_wcs at coordinate +3.96 (+3.81 to +4.10)
// Member ff_hot_sample_15 at coordinate +3.96 (+3.95 to +3.98)
// Member ff_hot_sample_11 at coordinate +3.98 (+3.96 to +4.00)
// Member ff_hot_sample_14 at coordinate +4.02 (+4.01 to +4.03)
// Member ff_hot_sample_13 at coordinate +4.02 (+4.02 to +4.03)
// Member ff_hot_sample_9 at coordinate +4.03 (+4.02 to +4.03)
// Member ff_hot_sample_17 at coordinate +4.05 (+4.05 to +4.06)
// Member ff_hot_sample_16 at coordinate +4.06 (+4.05 to +4.07)
// Member ff_hot_sample_22 at coordinate +4.08 (+4.08 to +4.09)
// Member ff_hot_sample_19 at coordinate +4.09 (+4.08 to +4.09)
// Member ff_hot_sample_23 at coordinate +4.09 (+4.09 to +4.10)
// Member ff_hot_sample_24 at coordinate +4.12 (+4.11 to +4.12)
// Member ff_res_typ at coordinate +4.28 (+4.26 to +4.32)
// Member lv_tt_hv_ff_res_wcs at coordinate +5.06 (+5.06 to +5.07)
// ============================================================================

`timescale 1ns/1ps

package rm_tables_pkg;

  // -------------------------------------------------------------------------
  // Formats and sizes
  // -------------------------------------------------------------------------
  localparam int CODE_BITS      = 15;
  localparam int CODE_REF       = 19661;
  localparam int COUNT_BITS     = 13;
  localparam int NODE_BITS      = 3;
  localparam int NODES          = 8;
  localparam int NODE_BIAS      = 2;
  localparam int FRACTION_BITS  = 2;
  localparam int POSITION_W     = 5;
  localparam int POSITION_MAX   = 28;
  localparam int OFFSET_BITS    = 10;
  localparam int OFFSET_SHIFT   = 4;
  localparam int TEMP_BINS      = 16;
  localparam int INDEX_W        = 7;
  localparam int RATIO_FRAC     = 13;
  localparam int RATIO_BITS     = 19;
  localparam int M_FRAC         = 16;
  localparam int QUOTIENT_BITS  = 17;
  localparam int OPERAND_BITS   = 18;
  localparam int VOLT_FRAC      = 4;
  localparam int VOLT_BITS      = 24;
  localparam int INTERCEPT_FRAC = 2;
  localparam int SLOPE_FRAC     = 2;
  localparam int CURVE_FRAC     = 2;
  localparam int R1_SLOPE_FRAC  = 12;
  localparam int R2_SLOPE_FRAC  = 10;
  localparam int RESIDUAL_BITS  = 21;
  localparam int GAP_BITS       = 26;
  localparam int SHARE_FRAC     = 12;
  localparam int SHARE_BITS     = 13;
  localparam int VOLT_SHIFT     = 14;
  localparam int CURVE_SHIFT    = 14;
  localparam int R1_SHIFT       = 17;
  localparam int R2_SHIFT       = 10;

  // -------------------------------------------------------------------------
  // Slope of V against M, index 16 * node + temperature,
  // actual value SLOPE_BASE + word
  // -------------------------------------------------------------------------
  localparam int SLOPE_BITS = 15;
  localparam int SLOPE_BASE = -43689;

  function automatic logic [SLOPE_BITS-1:0] rm_slope(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_slope = 15'd13204;
      7'd1:     rm_slope = 15'd12299;
      7'd2:     rm_slope = 15'd11401;
      7'd3:     rm_slope = 15'd10508;
      7'd4:     rm_slope = 15'd9622;
      7'd5:     rm_slope = 15'd8742;
      7'd6:     rm_slope = 15'd7867;
      7'd7:     rm_slope = 15'd6982;
      7'd8:     rm_slope = 15'd6101;
      7'd9:     rm_slope = 15'd5223;
      7'd10:    rm_slope = 15'd4346;
      7'd11:    rm_slope = 15'd3471;
      7'd12:    rm_slope = 15'd2599;
      7'd13:    rm_slope = 15'd1730;
      7'd14:    rm_slope = 15'd864;
      7'd15:    rm_slope = 15'd0;
      7'd16:    rm_slope = 15'd14979;
      7'd17:    rm_slope = 15'd13956;
      7'd18:    rm_slope = 15'd12939;
      7'd19:    rm_slope = 15'd11929;
      7'd20:    rm_slope = 15'd10925;
      7'd21:    rm_slope = 15'd9930;
      7'd22:    rm_slope = 15'd8945;
      7'd23:    rm_slope = 15'd7988;
      7'd24:    rm_slope = 15'd7041;
      7'd25:    rm_slope = 15'd6104;
      7'd26:    rm_slope = 15'd5175;
      7'd27:    rm_slope = 15'd4256;
      7'd28:    rm_slope = 15'd3348;
      7'd29:    rm_slope = 15'd2450;
      7'd30:    rm_slope = 15'd1564;
      7'd31:    rm_slope = 15'd689;
      7'd32:    rm_slope = 15'd18058;
      7'd33:    rm_slope = 15'd17079;
      7'd34:    rm_slope = 15'd16104;
      7'd35:    rm_slope = 15'd15133;
      7'd36:    rm_slope = 15'd14166;
      7'd37:    rm_slope = 15'd13204;
      7'd38:    rm_slope = 15'd12248;
      7'd39:    rm_slope = 15'd11310;
      7'd40:    rm_slope = 15'd10378;
      7'd41:    rm_slope = 15'd9452;
      7'd42:    rm_slope = 15'd8560;
      7'd43:    rm_slope = 15'd7678;
      7'd44:    rm_slope = 15'd6803;
      7'd45:    rm_slope = 15'd5936;
      7'd46:    rm_slope = 15'd5076;
      7'd47:    rm_slope = 15'd4224;
      7'd48:    rm_slope = 15'd17410;
      7'd49:    rm_slope = 15'd16522;
      7'd50:    rm_slope = 15'd15636;
      7'd51:    rm_slope = 15'd14753;
      7'd52:    rm_slope = 15'd13874;
      7'd53:    rm_slope = 15'd12997;
      7'd54:    rm_slope = 15'd12127;
      7'd55:    rm_slope = 15'd11280;
      7'd56:    rm_slope = 15'd10436;
      7'd57:    rm_slope = 15'd9595;
      7'd58:    rm_slope = 15'd8751;
      7'd59:    rm_slope = 15'd7910;
      7'd60:    rm_slope = 15'd7071;
      7'd61:    rm_slope = 15'd6236;
      7'd62:    rm_slope = 15'd5403;
      7'd63:    rm_slope = 15'd4573;
      7'd64:    rm_slope = 15'd17203;
      7'd65:    rm_slope = 15'd16350;
      7'd66:    rm_slope = 15'd15500;
      7'd67:    rm_slope = 15'd14652;
      7'd68:    rm_slope = 15'd13807;
      7'd69:    rm_slope = 15'd12965;
      7'd70:    rm_slope = 15'd12128;
      7'd71:    rm_slope = 15'd11310;
      7'd72:    rm_slope = 15'd10494;
      7'd73:    rm_slope = 15'd9681;
      7'd74:    rm_slope = 15'd8880;
      7'd75:    rm_slope = 15'd8082;
      7'd76:    rm_slope = 15'd7285;
      7'd77:    rm_slope = 15'd6488;
      7'd78:    rm_slope = 15'd5691;
      7'd79:    rm_slope = 15'd4895;
      7'd80:    rm_slope = 15'd17486;
      7'd81:    rm_slope = 15'd16545;
      7'd82:    rm_slope = 15'd15605;
      7'd83:    rm_slope = 15'd14667;
      7'd84:    rm_slope = 15'd13730;
      7'd85:    rm_slope = 15'd12795;
      7'd86:    rm_slope = 15'd11867;
      7'd87:    rm_slope = 15'd10967;
      7'd88:    rm_slope = 15'd10069;
      7'd89:    rm_slope = 15'd9173;
      7'd90:    rm_slope = 15'd8292;
      7'd91:    rm_slope = 15'd7414;
      7'd92:    rm_slope = 15'd6539;
      7'd93:    rm_slope = 15'd5666;
      7'd94:    rm_slope = 15'd4795;
      7'd95:    rm_slope = 15'd3927;
      7'd96:    rm_slope = 15'd16788;
      7'd97:    rm_slope = 15'd16033;
      7'd98:    rm_slope = 15'd15275;
      7'd99:    rm_slope = 15'd14514;
      7'd100:   rm_slope = 15'd13751;
      7'd101:   rm_slope = 15'd12984;
      7'd102:   rm_slope = 15'd12211;
      7'd103:   rm_slope = 15'd11396;
      7'd104:   rm_slope = 15'd10580;
      7'd105:   rm_slope = 15'd9763;
      7'd106:   rm_slope = 15'd8977;
      7'd107:   rm_slope = 15'd8191;
      7'd108:   rm_slope = 15'd7401;
      7'd109:   rm_slope = 15'd6607;
      7'd110:   rm_slope = 15'd5809;
      7'd111:   rm_slope = 15'd5006;
      7'd112:   rm_slope = 15'd19451;
      7'd113:   rm_slope = 15'd18719;
      7'd114:   rm_slope = 15'd17984;
      7'd115:   rm_slope = 15'd17247;
      7'd116:   rm_slope = 15'd16507;
      7'd117:   rm_slope = 15'd15764;
      7'd118:   rm_slope = 15'd15021;
      7'd119:   rm_slope = 15'd14311;
      7'd120:   rm_slope = 15'd13599;
      7'd121:   rm_slope = 15'd12887;
      7'd122:   rm_slope = 15'd12158;
      7'd123:   rm_slope = 15'd11427;
      7'd124:   rm_slope = 15'd10696;
      7'd125:   rm_slope = 15'd9963;
      7'd126:   rm_slope = 15'd9230;
      7'd127:   rm_slope = 15'd8496;
      default:  rm_slope = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // Curvature of V against M, index 16 * node + temperature,
  // actual value CURVE_BASE + word
  // -------------------------------------------------------------------------
  localparam int CURVE_BITS = 13;
  localparam int CURVE_BASE = -3383;

  function automatic logic [CURVE_BITS-1:0] rm_curve(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_curve = 13'd2814;
      7'd1:     rm_curve = 13'd2638;
      7'd2:     rm_curve = 13'd2454;
      7'd3:     rm_curve = 13'd2262;
      7'd4:     rm_curve = 13'd2063;
      7'd5:     rm_curve = 13'd1855;
      7'd6:     rm_curve = 13'd1645;
      7'd7:     rm_curve = 13'd1476;
      7'd8:     rm_curve = 13'd1304;
      7'd9:     rm_curve = 13'd1129;
      7'd10:    rm_curve = 13'd947;
      7'd11:    rm_curve = 13'd762;
      7'd12:    rm_curve = 13'd575;
      7'd13:    rm_curve = 13'd385;
      7'd14:    rm_curve = 13'd194;
      7'd15:    rm_curve = 13'd0;
      7'd16:    rm_curve = 13'd4869;
      7'd17:    rm_curve = 13'd4698;
      7'd18:    rm_curve = 13'd4508;
      7'd19:    rm_curve = 13'd4297;
      7'd20:    rm_curve = 13'd4065;
      7'd21:    rm_curve = 13'd3810;
      7'd22:    rm_curve = 13'd3532;
      7'd23:    rm_curve = 13'd3233;
      7'd24:    rm_curve = 13'd2911;
      7'd25:    rm_curve = 13'd2566;
      7'd26:    rm_curve = 13'd2213;
      7'd27:    rm_curve = 13'd1839;
      7'd28:    rm_curve = 13'd1443;
      7'd29:    rm_curve = 13'd1024;
      7'd30:    rm_curve = 13'd581;
      7'd31:    rm_curve = 13'd114;
      7'd32:    rm_curve = 13'd4944;
      7'd33:    rm_curve = 13'd4767;
      7'd34:    rm_curve = 13'd4568;
      7'd35:    rm_curve = 13'd4348;
      7'd36:    rm_curve = 13'd4105;
      7'd37:    rm_curve = 13'd3838;
      7'd38:    rm_curve = 13'd3548;
      7'd39:    rm_curve = 13'd3258;
      7'd40:    rm_curve = 13'd2944;
      7'd41:    rm_curve = 13'd2607;
      7'd42:    rm_curve = 13'd2282;
      7'd43:    rm_curve = 13'd1942;
      7'd44:    rm_curve = 13'd1582;
      7'd45:    rm_curve = 13'd1201;
      7'd46:    rm_curve = 13'd799;
      7'd47:    rm_curve = 13'd375;
      7'd48:    rm_curve = 13'd3397;
      7'd49:    rm_curve = 13'd3246;
      7'd50:    rm_curve = 13'd3083;
      7'd51:    rm_curve = 13'd2908;
      7'd52:    rm_curve = 13'd2720;
      7'd53:    rm_curve = 13'd2519;
      7'd54:    rm_curve = 13'd2313;
      7'd55:    rm_curve = 13'd2145;
      7'd56:    rm_curve = 13'd1970;
      7'd57:    rm_curve = 13'd1787;
      7'd58:    rm_curve = 13'd1592;
      7'd59:    rm_curve = 13'd1388;
      7'd60:    rm_curve = 13'd1175;
      7'd61:    rm_curve = 13'd953;
      7'd62:    rm_curve = 13'd722;
      7'd63:    rm_curve = 13'd482;
      7'd64:    rm_curve = 13'd2862;
      7'd65:    rm_curve = 13'd2716;
      7'd66:    rm_curve = 13'd2561;
      7'd67:    rm_curve = 13'd2398;
      7'd68:    rm_curve = 13'd2227;
      7'd69:    rm_curve = 13'd2046;
      7'd70:    rm_curve = 13'd1861;
      7'd71:    rm_curve = 13'd1704;
      7'd72:    rm_curve = 13'd1539;
      7'd73:    rm_curve = 13'd1367;
      7'd74:    rm_curve = 13'd1258;
      7'd75:    rm_curve = 13'd1156;
      7'd76:    rm_curve = 13'd1056;
      7'd77:    rm_curve = 13'd956;
      7'd78:    rm_curve = 13'd859;
      7'd79:    rm_curve = 13'd763;
      7'd80:    rm_curve = 13'd3607;
      7'd81:    rm_curve = 13'd3452;
      7'd82:    rm_curve = 13'd3283;
      7'd83:    rm_curve = 13'd3101;
      7'd84:    rm_curve = 13'd2905;
      7'd85:    rm_curve = 13'd2694;
      7'd86:    rm_curve = 13'd2477;
      7'd87:    rm_curve = 13'd2299;
      7'd88:    rm_curve = 13'd2110;
      7'd89:    rm_curve = 13'd1912;
      7'd90:    rm_curve = 13'd1709;
      7'd91:    rm_curve = 13'd1497;
      7'd92:    rm_curve = 13'd1274;
      7'd93:    rm_curve = 13'd1040;
      7'd94:    rm_curve = 13'd795;
      7'd95:    rm_curve = 13'd540;
      7'd96:    rm_curve = 13'd2189;
      7'd97:    rm_curve = 13'd2147;
      7'd98:    rm_curve = 13'd2107;
      7'd99:    rm_curve = 13'd2068;
      7'd100:   rm_curve = 13'd2031;
      7'd101:   rm_curve = 13'd1996;
      7'd102:   rm_curve = 13'd1957;
      7'd103:   rm_curve = 13'd1858;
      7'd104:   rm_curve = 13'd1757;
      7'd105:   rm_curve = 13'd1653;
      7'd106:   rm_curve = 13'd1662;
      7'd107:   rm_curve = 13'd1690;
      7'd108:   rm_curve = 13'd1727;
      7'd109:   rm_curve = 13'd1772;
      7'd110:   rm_curve = 13'd1826;
      7'd111:   rm_curve = 13'd1889;
      7'd112:   rm_curve = 13'd2477;
      7'd113:   rm_curve = 13'd2389;
      7'd114:   rm_curve = 13'd2296;
      7'd115:   rm_curve = 13'd2197;
      7'd116:   rm_curve = 13'd2092;
      7'd117:   rm_curve = 13'd1982;
      7'd118:   rm_curve = 13'd1870;
      7'd119:   rm_curve = 13'd1788;
      7'd120:   rm_curve = 13'd1705;
      7'd121:   rm_curve = 13'd1619;
      7'd122:   rm_curve = 13'd1524;
      7'd123:   rm_curve = 13'd1425;
      7'd124:   rm_curve = 13'd1324;
      7'd125:   rm_curve = 13'd1221;
      7'd126:   rm_curve = 13'd1114;
      7'd127:   rm_curve = 13'd1006;
      default:  rm_curve = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // V at M equal to zero, less 1.20 V, index 16 * node + temperature,
  // actual value INTERCEPT_BASE + word
  // -------------------------------------------------------------------------
  localparam int INTERCEPT_BITS = 15;
  localparam int INTERCEPT_BASE = -17381;

  function automatic logic [INTERCEPT_BITS-1:0] rm_intercept(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_intercept = 15'd19713;
      7'd1:     rm_intercept = 15'd20144;
      7'd2:     rm_intercept = 15'd20574;
      7'd3:     rm_intercept = 15'd21002;
      7'd4:     rm_intercept = 15'd21429;
      7'd5:     rm_intercept = 15'd21855;
      7'd6:     rm_intercept = 15'd22276;
      7'd7:     rm_intercept = 15'd22673;
      7'd8:     rm_intercept = 15'd23068;
      7'd9:     rm_intercept = 15'd23462;
      7'd10:    rm_intercept = 15'd23828;
      7'd11:    rm_intercept = 15'd24190;
      7'd12:    rm_intercept = 15'd24551;
      7'd13:    rm_intercept = 15'd24912;
      7'd14:    rm_intercept = 15'd25271;
      7'd15:    rm_intercept = 15'd25630;
      7'd16:    rm_intercept = 15'd15549;
      7'd17:    rm_intercept = 15'd15930;
      7'd18:    rm_intercept = 15'd16311;
      7'd19:    rm_intercept = 15'd16693;
      7'd20:    rm_intercept = 15'd17076;
      7'd21:    rm_intercept = 15'd17459;
      7'd22:    rm_intercept = 15'd17839;
      7'd23:    rm_intercept = 15'd18199;
      7'd24:    rm_intercept = 15'd18558;
      7'd25:    rm_intercept = 15'd18917;
      7'd26:    rm_intercept = 15'd19264;
      7'd27:    rm_intercept = 15'd19609;
      7'd28:    rm_intercept = 15'd19954;
      7'd29:    rm_intercept = 15'd20297;
      7'd30:    rm_intercept = 15'd20639;
      7'd31:    rm_intercept = 15'd20981;
      7'd32:    rm_intercept = 15'd13046;
      7'd33:    rm_intercept = 15'd13321;
      7'd34:    rm_intercept = 15'd13597;
      7'd35:    rm_intercept = 15'd13875;
      7'd36:    rm_intercept = 15'd14153;
      7'd37:    rm_intercept = 15'd14433;
      7'd38:    rm_intercept = 15'd14712;
      7'd39:    rm_intercept = 15'd14981;
      7'd40:    rm_intercept = 15'd15251;
      7'd41:    rm_intercept = 15'd15520;
      7'd42:    rm_intercept = 15'd15768;
      7'd43:    rm_intercept = 15'd16013;
      7'd44:    rm_intercept = 15'd16257;
      7'd45:    rm_intercept = 15'd16501;
      7'd46:    rm_intercept = 15'd16744;
      7'd47:    rm_intercept = 15'd16987;
      7'd48:    rm_intercept = 15'd11431;
      7'd49:    rm_intercept = 15'd11745;
      7'd50:    rm_intercept = 15'd12059;
      7'd51:    rm_intercept = 15'd12374;
      7'd52:    rm_intercept = 15'd12689;
      7'd53:    rm_intercept = 15'd13005;
      7'd54:    rm_intercept = 15'd13315;
      7'd55:    rm_intercept = 15'd13597;
      7'd56:    rm_intercept = 15'd13880;
      7'd57:    rm_intercept = 15'd14161;
      7'd58:    rm_intercept = 15'd14431;
      7'd59:    rm_intercept = 15'd14699;
      7'd60:    rm_intercept = 15'd14966;
      7'd61:    rm_intercept = 15'd15233;
      7'd62:    rm_intercept = 15'd15501;
      7'd63:    rm_intercept = 15'd15768;
      7'd64:    rm_intercept = 15'd9710;
      7'd65:    rm_intercept = 15'd10040;
      7'd66:    rm_intercept = 15'd10370;
      7'd67:    rm_intercept = 15'd10699;
      7'd68:    rm_intercept = 15'd11027;
      7'd69:    rm_intercept = 15'd11355;
      7'd70:    rm_intercept = 15'd11680;
      7'd71:    rm_intercept = 15'd11982;
      7'd72:    rm_intercept = 15'd12283;
      7'd73:    rm_intercept = 15'd12582;
      7'd74:    rm_intercept = 15'd12848;
      7'd75:    rm_intercept = 15'd13109;
      7'd76:    rm_intercept = 15'd13370;
      7'd77:    rm_intercept = 15'd13630;
      7'd78:    rm_intercept = 15'd13889;
      7'd79:    rm_intercept = 15'd14147;
      7'd80:    rm_intercept = 15'd7715;
      7'd81:    rm_intercept = 15'd8030;
      7'd82:    rm_intercept = 15'd8346;
      7'd83:    rm_intercept = 15'd8663;
      7'd84:    rm_intercept = 15'd8981;
      7'd85:    rm_intercept = 15'd9299;
      7'd86:    rm_intercept = 15'd9613;
      7'd87:    rm_intercept = 15'd9904;
      7'd88:    rm_intercept = 15'd10195;
      7'd89:    rm_intercept = 15'd10486;
      7'd90:    rm_intercept = 15'd10764;
      7'd91:    rm_intercept = 15'd11040;
      7'd92:    rm_intercept = 15'd11316;
      7'd93:    rm_intercept = 15'd11592;
      7'd94:    rm_intercept = 15'd11868;
      7'd95:    rm_intercept = 15'd12143;
      7'd96:    rm_intercept = 15'd6551;
      7'd97:    rm_intercept = 15'd6912;
      7'd98:    rm_intercept = 15'd7271;
      7'd99:    rm_intercept = 15'd7629;
      7'd100:   rm_intercept = 15'd7984;
      7'd101:   rm_intercept = 15'd8338;
      7'd102:   rm_intercept = 15'd8687;
      7'd103:   rm_intercept = 15'd9003;
      7'd104:   rm_intercept = 15'd9318;
      7'd105:   rm_intercept = 15'd9633;
      7'd106:   rm_intercept = 15'd9908;
      7'd107:   rm_intercept = 15'd10178;
      7'd108:   rm_intercept = 15'd10448;
      7'd109:   rm_intercept = 15'd10717;
      7'd110:   rm_intercept = 15'd10987;
      7'd111:   rm_intercept = 15'd11256;
      7'd112:   rm_intercept = 15'd0;
      7'd113:   rm_intercept = 15'd283;
      7'd114:   rm_intercept = 15'd562;
      7'd115:   rm_intercept = 15'd836;
      7'd116:   rm_intercept = 15'd1108;
      7'd117:   rm_intercept = 15'd1376;
      7'd118:   rm_intercept = 15'd1636;
      7'd119:   rm_intercept = 15'd1869;
      7'd120:   rm_intercept = 15'd2100;
      7'd121:   rm_intercept = 15'd2328;
      7'd122:   rm_intercept = 15'd2530;
      7'd123:   rm_intercept = 15'd2727;
      7'd124:   rm_intercept = 15'd2924;
      7'd125:   rm_intercept = 15'd3119;
      7'd126:   rm_intercept = 15'd3313;
      7'd127:   rm_intercept = 15'd3507;
      default:  rm_intercept = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // R1 line at 1.20 V, index 16 * node + temperature,
  // actual value R1_REF_BASE + word
  // -------------------------------------------------------------------------
  localparam int R1_REF_BITS = 14;
  localparam int R1_REF_BASE = 13454;

  function automatic logic [R1_REF_BITS-1:0] rm_r1_ref(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_r1_ref = 14'd2362;
      7'd1:     rm_r1_ref = 14'd2872;
      7'd2:     rm_r1_ref = 14'd3383;
      7'd3:     rm_r1_ref = 14'd3893;
      7'd4:     rm_r1_ref = 14'd4404;
      7'd5:     rm_r1_ref = 14'd4914;
      7'd6:     rm_r1_ref = 14'd5425;
      7'd7:     rm_r1_ref = 14'd5944;
      7'd8:     rm_r1_ref = 14'd6462;
      7'd9:     rm_r1_ref = 14'd6980;
      7'd10:    rm_r1_ref = 14'd7499;
      7'd11:    rm_r1_ref = 14'd8019;
      7'd12:    rm_r1_ref = 14'd8538;
      7'd13:    rm_r1_ref = 14'd9057;
      7'd14:    rm_r1_ref = 14'd9576;
      7'd15:    rm_r1_ref = 14'd10095;
      7'd16:    rm_r1_ref = 14'd1456;
      7'd17:    rm_r1_ref = 14'd1956;
      7'd18:    rm_r1_ref = 14'd2455;
      7'd19:    rm_r1_ref = 14'd2954;
      7'd20:    rm_r1_ref = 14'd3453;
      7'd21:    rm_r1_ref = 14'd3952;
      7'd22:    rm_r1_ref = 14'd4453;
      7'd23:    rm_r1_ref = 14'd4966;
      7'd24:    rm_r1_ref = 14'd5478;
      7'd25:    rm_r1_ref = 14'd5990;
      7'd26:    rm_r1_ref = 14'd6504;
      7'd27:    rm_r1_ref = 14'd7018;
      7'd28:    rm_r1_ref = 14'd7532;
      7'd29:    rm_r1_ref = 14'd8046;
      7'd30:    rm_r1_ref = 14'd8560;
      7'd31:    rm_r1_ref = 14'd9074;
      7'd32:    rm_r1_ref = 14'd0;
      7'd33:    rm_r1_ref = 14'd456;
      7'd34:    rm_r1_ref = 14'd912;
      7'd35:    rm_r1_ref = 14'd1368;
      7'd36:    rm_r1_ref = 14'd1824;
      7'd37:    rm_r1_ref = 14'd2280;
      7'd38:    rm_r1_ref = 14'd2737;
      7'd39:    rm_r1_ref = 14'd3204;
      7'd40:    rm_r1_ref = 14'd3672;
      7'd41:    rm_r1_ref = 14'd4139;
      7'd42:    rm_r1_ref = 14'd4611;
      7'd43:    rm_r1_ref = 14'd5084;
      7'd44:    rm_r1_ref = 14'd5557;
      7'd45:    rm_r1_ref = 14'd6030;
      7'd46:    rm_r1_ref = 14'd6502;
      7'd47:    rm_r1_ref = 14'd6975;
      7'd48:    rm_r1_ref = 14'd861;
      7'd49:    rm_r1_ref = 14'd1322;
      7'd50:    rm_r1_ref = 14'd1782;
      7'd51:    rm_r1_ref = 14'd2243;
      7'd52:    rm_r1_ref = 14'd2704;
      7'd53:    rm_r1_ref = 14'd3164;
      7'd54:    rm_r1_ref = 14'd3627;
      7'd55:    rm_r1_ref = 14'd4096;
      7'd56:    rm_r1_ref = 14'd4565;
      7'd57:    rm_r1_ref = 14'd5034;
      7'd58:    rm_r1_ref = 14'd5503;
      7'd59:    rm_r1_ref = 14'd5971;
      7'd60:    rm_r1_ref = 14'd6440;
      7'd61:    rm_r1_ref = 14'd6909;
      7'd62:    rm_r1_ref = 14'd7377;
      7'd63:    rm_r1_ref = 14'd7846;
      7'd64:    rm_r1_ref = 14'd1088;
      7'd65:    rm_r1_ref = 14'd1555;
      7'd66:    rm_r1_ref = 14'd2021;
      7'd67:    rm_r1_ref = 14'd2488;
      7'd68:    rm_r1_ref = 14'd2954;
      7'd69:    rm_r1_ref = 14'd3421;
      7'd70:    rm_r1_ref = 14'd3888;
      7'd71:    rm_r1_ref = 14'd4360;
      7'd72:    rm_r1_ref = 14'd4833;
      7'd73:    rm_r1_ref = 14'd5305;
      7'd74:    rm_r1_ref = 14'd5778;
      7'd75:    rm_r1_ref = 14'd6250;
      7'd76:    rm_r1_ref = 14'd6723;
      7'd77:    rm_r1_ref = 14'd7196;
      7'd78:    rm_r1_ref = 14'd7668;
      7'd79:    rm_r1_ref = 14'd8141;
      7'd80:    rm_r1_ref = 14'd1000;
      7'd81:    rm_r1_ref = 14'd1471;
      7'd82:    rm_r1_ref = 14'd1942;
      7'd83:    rm_r1_ref = 14'd2413;
      7'd84:    rm_r1_ref = 14'd2884;
      7'd85:    rm_r1_ref = 14'd3355;
      7'd86:    rm_r1_ref = 14'd3827;
      7'd87:    rm_r1_ref = 14'd4306;
      7'd88:    rm_r1_ref = 14'd4785;
      7'd89:    rm_r1_ref = 14'd5263;
      7'd90:    rm_r1_ref = 14'd5744;
      7'd91:    rm_r1_ref = 14'd6225;
      7'd92:    rm_r1_ref = 14'd6705;
      7'd93:    rm_r1_ref = 14'd7186;
      7'd94:    rm_r1_ref = 14'd7667;
      7'd95:    rm_r1_ref = 14'd8148;
      7'd96:    rm_r1_ref = 14'd2154;
      7'd97:    rm_r1_ref = 14'd2625;
      7'd98:    rm_r1_ref = 14'd3095;
      7'd99:    rm_r1_ref = 14'd3566;
      7'd100:   rm_r1_ref = 14'd4037;
      7'd101:   rm_r1_ref = 14'd4507;
      7'd102:   rm_r1_ref = 14'd4979;
      7'd103:   rm_r1_ref = 14'd5454;
      7'd104:   rm_r1_ref = 14'd5930;
      7'd105:   rm_r1_ref = 14'd6405;
      7'd106:   rm_r1_ref = 14'd6881;
      7'd107:   rm_r1_ref = 14'd7357;
      7'd108:   rm_r1_ref = 14'd7833;
      7'd109:   rm_r1_ref = 14'd8309;
      7'd110:   rm_r1_ref = 14'd8785;
      7'd111:   rm_r1_ref = 14'd9261;
      7'd112:   rm_r1_ref = 14'd175;
      7'd113:   rm_r1_ref = 14'd603;
      7'd114:   rm_r1_ref = 14'd1031;
      7'd115:   rm_r1_ref = 14'd1460;
      7'd116:   rm_r1_ref = 14'd1888;
      7'd117:   rm_r1_ref = 14'd2316;
      7'd118:   rm_r1_ref = 14'd2745;
      7'd119:   rm_r1_ref = 14'd3177;
      7'd120:   rm_r1_ref = 14'd3609;
      7'd121:   rm_r1_ref = 14'd4041;
      7'd122:   rm_r1_ref = 14'd4474;
      7'd123:   rm_r1_ref = 14'd4906;
      7'd124:   rm_r1_ref = 14'd5339;
      7'd125:   rm_r1_ref = 14'd5771;
      7'd126:   rm_r1_ref = 14'd6204;
      7'd127:   rm_r1_ref = 14'd6636;
      default:  rm_r1_ref = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // R1 line slope per volt, index 16 * node + temperature,
  // actual value R1_PER_VOLT_BASE + word
  // -------------------------------------------------------------------------
  localparam int R1_PER_VOLT_BITS = 13;
  localparam int R1_PER_VOLT_BASE = -6447;

  function automatic logic [R1_PER_VOLT_BITS-1:0] rm_r1_per_volt(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_r1_per_volt = 13'd3378;
      7'd1:     rm_r1_per_volt = 13'd3176;
      7'd2:     rm_r1_per_volt = 13'd2974;
      7'd3:     rm_r1_per_volt = 13'd2772;
      7'd4:     rm_r1_per_volt = 13'd2571;
      7'd5:     rm_r1_per_volt = 13'd2369;
      7'd6:     rm_r1_per_volt = 13'd2167;
      7'd7:     rm_r1_per_volt = 13'd1963;
      7'd8:     rm_r1_per_volt = 13'd1759;
      7'd9:     rm_r1_per_volt = 13'd1556;
      7'd10:    rm_r1_per_volt = 13'd1353;
      7'd11:    rm_r1_per_volt = 13'd1150;
      7'd12:    rm_r1_per_volt = 13'd947;
      7'd13:    rm_r1_per_volt = 13'd744;
      7'd14:    rm_r1_per_volt = 13'd541;
      7'd15:    rm_r1_per_volt = 13'd338;
      7'd16:    rm_r1_per_volt = 13'd3901;
      7'd17:    rm_r1_per_volt = 13'd3732;
      7'd18:    rm_r1_per_volt = 13'd3562;
      7'd19:    rm_r1_per_volt = 13'd3393;
      7'd20:    rm_r1_per_volt = 13'd3223;
      7'd21:    rm_r1_per_volt = 13'd3054;
      7'd22:    rm_r1_per_volt = 13'd2881;
      7'd23:    rm_r1_per_volt = 13'd2691;
      7'd24:    rm_r1_per_volt = 13'd2502;
      7'd25:    rm_r1_per_volt = 13'd2312;
      7'd26:    rm_r1_per_volt = 13'd2121;
      7'd27:    rm_r1_per_volt = 13'd1929;
      7'd28:    rm_r1_per_volt = 13'd1737;
      7'd29:    rm_r1_per_volt = 13'd1545;
      7'd30:    rm_r1_per_volt = 13'd1354;
      7'd31:    rm_r1_per_volt = 13'd1162;
      7'd32:    rm_r1_per_volt = 13'd4132;
      7'd33:    rm_r1_per_volt = 13'd3972;
      7'd34:    rm_r1_per_volt = 13'd3812;
      7'd35:    rm_r1_per_volt = 13'd3652;
      7'd36:    rm_r1_per_volt = 13'd3492;
      7'd37:    rm_r1_per_volt = 13'd3332;
      7'd38:    rm_r1_per_volt = 13'd3171;
      7'd39:    rm_r1_per_volt = 13'd2997;
      7'd40:    rm_r1_per_volt = 13'd2824;
      7'd41:    rm_r1_per_volt = 13'd2650;
      7'd42:    rm_r1_per_volt = 13'd2462;
      7'd43:    rm_r1_per_volt = 13'd2273;
      7'd44:    rm_r1_per_volt = 13'd2084;
      7'd45:    rm_r1_per_volt = 13'd1895;
      7'd46:    rm_r1_per_volt = 13'd1705;
      7'd47:    rm_r1_per_volt = 13'd1516;
      7'd48:    rm_r1_per_volt = 13'd3531;
      7'd49:    rm_r1_per_volt = 13'd3352;
      7'd50:    rm_r1_per_volt = 13'd3173;
      7'd51:    rm_r1_per_volt = 13'd2993;
      7'd52:    rm_r1_per_volt = 13'd2814;
      7'd53:    rm_r1_per_volt = 13'd2635;
      7'd54:    rm_r1_per_volt = 13'd2453;
      7'd55:    rm_r1_per_volt = 13'd2265;
      7'd56:    rm_r1_per_volt = 13'd2077;
      7'd57:    rm_r1_per_volt = 13'd1889;
      7'd58:    rm_r1_per_volt = 13'd1707;
      7'd59:    rm_r1_per_volt = 13'd1525;
      7'd60:    rm_r1_per_volt = 13'd1343;
      7'd61:    rm_r1_per_volt = 13'd1162;
      7'd62:    rm_r1_per_volt = 13'd980;
      7'd63:    rm_r1_per_volt = 13'd798;
      7'd64:    rm_r1_per_volt = 13'd3377;
      7'd65:    rm_r1_per_volt = 13'd3182;
      7'd66:    rm_r1_per_volt = 13'd2987;
      7'd67:    rm_r1_per_volt = 13'd2791;
      7'd68:    rm_r1_per_volt = 13'd2596;
      7'd69:    rm_r1_per_volt = 13'd2401;
      7'd70:    rm_r1_per_volt = 13'd2205;
      7'd71:    rm_r1_per_volt = 13'd2012;
      7'd72:    rm_r1_per_volt = 13'd1819;
      7'd73:    rm_r1_per_volt = 13'd1625;
      7'd74:    rm_r1_per_volt = 13'd1432;
      7'd75:    rm_r1_per_volt = 13'd1239;
      7'd76:    rm_r1_per_volt = 13'd1046;
      7'd77:    rm_r1_per_volt = 13'd853;
      7'd78:    rm_r1_per_volt = 13'd659;
      7'd79:    rm_r1_per_volt = 13'd466;
      7'd80:    rm_r1_per_volt = 13'd3683;
      7'd81:    rm_r1_per_volt = 13'd3501;
      7'd82:    rm_r1_per_volt = 13'd3319;
      7'd83:    rm_r1_per_volt = 13'd3137;
      7'd84:    rm_r1_per_volt = 13'd2954;
      7'd85:    rm_r1_per_volt = 13'd2772;
      7'd86:    rm_r1_per_volt = 13'd2590;
      7'd87:    rm_r1_per_volt = 13'd2403;
      7'd88:    rm_r1_per_volt = 13'd2217;
      7'd89:    rm_r1_per_volt = 13'd2030;
      7'd90:    rm_r1_per_volt = 13'd1841;
      7'd91:    rm_r1_per_volt = 13'd1651;
      7'd92:    rm_r1_per_volt = 13'd1462;
      7'd93:    rm_r1_per_volt = 13'd1272;
      7'd94:    rm_r1_per_volt = 13'd1082;
      7'd95:    rm_r1_per_volt = 13'd893;
      7'd96:    rm_r1_per_volt = 13'd2592;
      7'd97:    rm_r1_per_volt = 13'd2412;
      7'd98:    rm_r1_per_volt = 13'd2231;
      7'd99:    rm_r1_per_volt = 13'd2051;
      7'd100:   rm_r1_per_volt = 13'd1871;
      7'd101:   rm_r1_per_volt = 13'd1691;
      7'd102:   rm_r1_per_volt = 13'd1511;
      7'd103:   rm_r1_per_volt = 13'd1335;
      7'd104:   rm_r1_per_volt = 13'd1159;
      7'd105:   rm_r1_per_volt = 13'd984;
      7'd106:   rm_r1_per_volt = 13'd819;
      7'd107:   rm_r1_per_volt = 13'd655;
      7'd108:   rm_r1_per_volt = 13'd491;
      7'd109:   rm_r1_per_volt = 13'd328;
      7'd110:   rm_r1_per_volt = 13'd164;
      7'd111:   rm_r1_per_volt = 13'd0;
      7'd112:   rm_r1_per_volt = 13'd3241;
      7'd113:   rm_r1_per_volt = 13'd3058;
      7'd114:   rm_r1_per_volt = 13'd2876;
      7'd115:   rm_r1_per_volt = 13'd2693;
      7'd116:   rm_r1_per_volt = 13'd2511;
      7'd117:   rm_r1_per_volt = 13'd2328;
      7'd118:   rm_r1_per_volt = 13'd2147;
      7'd119:   rm_r1_per_volt = 13'd1968;
      7'd120:   rm_r1_per_volt = 13'd1790;
      7'd121:   rm_r1_per_volt = 13'd1611;
      7'd122:   rm_r1_per_volt = 13'd1438;
      7'd123:   rm_r1_per_volt = 13'd1265;
      7'd124:   rm_r1_per_volt = 13'd1092;
      7'd125:   rm_r1_per_volt = 13'd919;
      7'd126:   rm_r1_per_volt = 13'd746;
      7'd127:   rm_r1_per_volt = 13'd573;
      default:  rm_r1_per_volt = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // R2 at 1.20 V, index 16 * node + temperature,
  // actual value R2_REF_BASE + word
  // -------------------------------------------------------------------------
  localparam int R2_REF_BITS = 14;
  localparam int R2_REF_BASE = 14626;

  function automatic logic [R2_REF_BITS-1:0] rm_r2_ref(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_r2_ref = 14'd0;
      7'd1:     rm_r2_ref = 14'd282;
      7'd2:     rm_r2_ref = 14'd565;
      7'd3:     rm_r2_ref = 14'd848;
      7'd4:     rm_r2_ref = 14'd1130;
      7'd5:     rm_r2_ref = 14'd1413;
      7'd6:     rm_r2_ref = 14'd1698;
      7'd7:     rm_r2_ref = 14'd2002;
      7'd8:     rm_r2_ref = 14'd2305;
      7'd9:     rm_r2_ref = 14'd2609;
      7'd10:    rm_r2_ref = 14'd2928;
      7'd11:    rm_r2_ref = 14'd3248;
      7'd12:    rm_r2_ref = 14'd3568;
      7'd13:    rm_r2_ref = 14'd3888;
      7'd14:    rm_r2_ref = 14'd4208;
      7'd15:    rm_r2_ref = 14'd4529;
      7'd16:    rm_r2_ref = 14'd1240;
      7'd17:    rm_r2_ref = 14'd1542;
      7'd18:    rm_r2_ref = 14'd1845;
      7'd19:    rm_r2_ref = 14'd2147;
      7'd20:    rm_r2_ref = 14'd2449;
      7'd21:    rm_r2_ref = 14'd2751;
      7'd22:    rm_r2_ref = 14'd3057;
      7'd23:    rm_r2_ref = 14'd3384;
      7'd24:    rm_r2_ref = 14'd3711;
      7'd25:    rm_r2_ref = 14'd4038;
      7'd26:    rm_r2_ref = 14'd4371;
      7'd27:    rm_r2_ref = 14'd4705;
      7'd28:    rm_r2_ref = 14'd5039;
      7'd29:    rm_r2_ref = 14'd5373;
      7'd30:    rm_r2_ref = 14'd5707;
      7'd31:    rm_r2_ref = 14'd6041;
      7'd32:    rm_r2_ref = 14'd1079;
      7'd33:    rm_r2_ref = 14'd1391;
      7'd34:    rm_r2_ref = 14'd1703;
      7'd35:    rm_r2_ref = 14'd2015;
      7'd36:    rm_r2_ref = 14'd2327;
      7'd37:    rm_r2_ref = 14'd2639;
      7'd38:    rm_r2_ref = 14'd2953;
      7'd39:    rm_r2_ref = 14'd3282;
      7'd40:    rm_r2_ref = 14'd3612;
      7'd41:    rm_r2_ref = 14'd3941;
      7'd42:    rm_r2_ref = 14'd4287;
      7'd43:    rm_r2_ref = 14'd4634;
      7'd44:    rm_r2_ref = 14'd4981;
      7'd45:    rm_r2_ref = 14'd5329;
      7'd46:    rm_r2_ref = 14'd5676;
      7'd47:    rm_r2_ref = 14'd6023;
      7'd48:    rm_r2_ref = 14'd2943;
      7'd49:    rm_r2_ref = 14'd3230;
      7'd50:    rm_r2_ref = 14'd3517;
      7'd51:    rm_r2_ref = 14'd3804;
      7'd52:    rm_r2_ref = 14'd4091;
      7'd53:    rm_r2_ref = 14'd4378;
      7'd54:    rm_r2_ref = 14'd4670;
      7'd55:    rm_r2_ref = 14'd4985;
      7'd56:    rm_r2_ref = 14'd5300;
      7'd57:    rm_r2_ref = 14'd5615;
      7'd58:    rm_r2_ref = 14'd5936;
      7'd59:    rm_r2_ref = 14'd6258;
      7'd60:    rm_r2_ref = 14'd6579;
      7'd61:    rm_r2_ref = 14'd6901;
      7'd62:    rm_r2_ref = 14'd7223;
      7'd63:    rm_r2_ref = 14'd7545;
      7'd64:    rm_r2_ref = 14'd4172;
      7'd65:    rm_r2_ref = 14'd4457;
      7'd66:    rm_r2_ref = 14'd4741;
      7'd67:    rm_r2_ref = 14'd5026;
      7'd68:    rm_r2_ref = 14'd5310;
      7'd69:    rm_r2_ref = 14'd5595;
      7'd70:    rm_r2_ref = 14'd5881;
      7'd71:    rm_r2_ref = 14'd6187;
      7'd72:    rm_r2_ref = 14'd6493;
      7'd73:    rm_r2_ref = 14'd6799;
      7'd74:    rm_r2_ref = 14'd7123;
      7'd75:    rm_r2_ref = 14'd7450;
      7'd76:    rm_r2_ref = 14'd7777;
      7'd77:    rm_r2_ref = 14'd8104;
      7'd78:    rm_r2_ref = 14'd8431;
      7'd79:    rm_r2_ref = 14'd8758;
      7'd80:    rm_r2_ref = 14'd5163;
      7'd81:    rm_r2_ref = 14'd5454;
      7'd82:    rm_r2_ref = 14'd5745;
      7'd83:    rm_r2_ref = 14'd6036;
      7'd84:    rm_r2_ref = 14'd6327;
      7'd85:    rm_r2_ref = 14'd6617;
      7'd86:    rm_r2_ref = 14'd6913;
      7'd87:    rm_r2_ref = 14'd7231;
      7'd88:    rm_r2_ref = 14'd7549;
      7'd89:    rm_r2_ref = 14'd7867;
      7'd90:    rm_r2_ref = 14'd8195;
      7'd91:    rm_r2_ref = 14'd8524;
      7'd92:    rm_r2_ref = 14'd8853;
      7'd93:    rm_r2_ref = 14'd9182;
      7'd94:    rm_r2_ref = 14'd9511;
      7'd95:    rm_r2_ref = 14'd9840;
      7'd96:    rm_r2_ref = 14'd7377;
      7'd97:    rm_r2_ref = 14'd7636;
      7'd98:    rm_r2_ref = 14'd7896;
      7'd99:    rm_r2_ref = 14'd8155;
      7'd100:   rm_r2_ref = 14'd8415;
      7'd101:   rm_r2_ref = 14'd8674;
      7'd102:   rm_r2_ref = 14'd8936;
      7'd103:   rm_r2_ref = 14'd9221;
      7'd104:   rm_r2_ref = 14'd9505;
      7'd105:   rm_r2_ref = 14'd9789;
      7'd106:   rm_r2_ref = 14'd10098;
      7'd107:   rm_r2_ref = 14'd10409;
      7'd108:   rm_r2_ref = 14'd10720;
      7'd109:   rm_r2_ref = 14'd11031;
      7'd110:   rm_r2_ref = 14'd11343;
      7'd111:   rm_r2_ref = 14'd11654;
      7'd112:   rm_r2_ref = 14'd9071;
      7'd113:   rm_r2_ref = 14'd9347;
      7'd114:   rm_r2_ref = 14'd9623;
      7'd115:   rm_r2_ref = 14'd9899;
      7'd116:   rm_r2_ref = 14'd10176;
      7'd117:   rm_r2_ref = 14'd10452;
      7'd118:   rm_r2_ref = 14'd10733;
      7'd119:   rm_r2_ref = 14'd11039;
      7'd120:   rm_r2_ref = 14'd11345;
      7'd121:   rm_r2_ref = 14'd11651;
      7'd122:   rm_r2_ref = 14'd11969;
      7'd123:   rm_r2_ref = 14'd12289;
      7'd124:   rm_r2_ref = 14'd12609;
      7'd125:   rm_r2_ref = 14'd12929;
      7'd126:   rm_r2_ref = 14'd13249;
      7'd127:   rm_r2_ref = 14'd13569;
      default:  rm_r2_ref = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // Slope of R2 against R1 to the next bin, index 16 * node + temperature,
  // actual value R2_PER_R1_BASE + word
  // -------------------------------------------------------------------------
  localparam int R2_PER_R1_BITS = 8;
  localparam int R2_PER_R1_BASE = 563;

  function automatic logic [R2_PER_R1_BITS-1:0] rm_r2_per_r1(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_r2_per_r1 = 8'd3;
      7'd1:     rm_r2_per_r1 = 8'd4;
      7'd2:     rm_r2_per_r1 = 8'd5;
      7'd3:     rm_r2_per_r1 = 8'd2;
      7'd4:     rm_r2_per_r1 = 8'd5;
      7'd5:     rm_r2_per_r1 = 8'd8;
      7'd6:     rm_r2_per_r1 = 8'd37;
      7'd7:     rm_r2_per_r1 = 8'd36;
      7'd8:     rm_r2_per_r1 = 8'd38;
      7'd9:     rm_r2_per_r1 = 8'd66;
      7'd10:    rm_r2_per_r1 = 8'd67;
      7'd11:    rm_r2_per_r1 = 8'd68;
      7'd12:    rm_r2_per_r1 = 8'd68;
      7'd13:    rm_r2_per_r1 = 8'd68;
      7'd14:    rm_r2_per_r1 = 8'd70;
      7'd15:    rm_r2_per_r1 = 8'd70;
      7'd16:    rm_r2_per_r1 = 8'd55;
      7'd17:    rm_r2_per_r1 = 8'd59;
      7'd18:    rm_r2_per_r1 = 8'd57;
      7'd19:    rm_r2_per_r1 = 8'd57;
      7'd20:    rm_r2_per_r1 = 8'd57;
      7'd21:    rm_r2_per_r1 = 8'd62;
      7'd22:    rm_r2_per_r1 = 8'd90;
      7'd23:    rm_r2_per_r1 = 8'd91;
      7'd24:    rm_r2_per_r1 = 8'd91;
      7'd25:    rm_r2_per_r1 = 8'd100;
      7'd26:    rm_r2_per_r1 = 8'd102;
      7'd27:    rm_r2_per_r1 = 8'd102;
      7'd28:    rm_r2_per_r1 = 8'd102;
      7'd29:    rm_r2_per_r1 = 8'd102;
      7'd30:    rm_r2_per_r1 = 8'd102;
      7'd31:    rm_r2_per_r1 = 8'd102;
      7'd32:    rm_r2_per_r1 = 8'd138;
      7'd33:    rm_r2_per_r1 = 8'd138;
      7'd34:    rm_r2_per_r1 = 8'd138;
      7'd35:    rm_r2_per_r1 = 8'd138;
      7'd36:    rm_r2_per_r1 = 8'd138;
      7'd37:    rm_r2_per_r1 = 8'd141;
      7'd38:    rm_r2_per_r1 = 8'd158;
      7'd39:    rm_r2_per_r1 = 8'd159;
      7'd40:    rm_r2_per_r1 = 8'd158;
      7'd41:    rm_r2_per_r1 = 8'd188;
      7'd42:    rm_r2_per_r1 = 8'd188;
      7'd43:    rm_r2_per_r1 = 8'd188;
      7'd44:    rm_r2_per_r1 = 8'd190;
      7'd45:    rm_r2_per_r1 = 8'd190;
      7'd46:    rm_r2_per_r1 = 8'd188;
      7'd47:    rm_r2_per_r1 = 8'd188;
      7'd48:    rm_r2_per_r1 = 8'd75;
      7'd49:    rm_r2_per_r1 = 8'd76;
      7'd50:    rm_r2_per_r1 = 8'd75;
      7'd51:    rm_r2_per_r1 = 8'd75;
      7'd52:    rm_r2_per_r1 = 8'd76;
      7'd53:    rm_r2_per_r1 = 8'd83;
      7'd54:    rm_r2_per_r1 = 8'd125;
      7'd55:    rm_r2_per_r1 = 8'd125;
      7'd56:    rm_r2_per_r1 = 8'd125;
      7'd57:    rm_r2_per_r1 = 8'd138;
      7'd58:    rm_r2_per_r1 = 8'd142;
      7'd59:    rm_r2_per_r1 = 8'd138;
      7'd60:    rm_r2_per_r1 = 8'd140;
      7'd61:    rm_r2_per_r1 = 8'd142;
      7'd62:    rm_r2_per_r1 = 8'd140;
      7'd63:    rm_r2_per_r1 = 8'd140;
      7'd64:    rm_r2_per_r1 = 8'd62;
      7'd65:    rm_r2_per_r1 = 8'd61;
      7'd66:    rm_r2_per_r1 = 8'd62;
      7'd67:    rm_r2_per_r1 = 8'd61;
      7'd68:    rm_r2_per_r1 = 8'd62;
      7'd69:    rm_r2_per_r1 = 8'd64;
      7'd70:    rm_r2_per_r1 = 8'd101;
      7'd71:    rm_r2_per_r1 = 8'd99;
      7'd72:    rm_r2_per_r1 = 8'd101;
      7'd73:    rm_r2_per_r1 = 8'd138;
      7'd74:    rm_r2_per_r1 = 8'd146;
      7'd75:    rm_r2_per_r1 = 8'd145;
      7'd76:    rm_r2_per_r1 = 8'd145;
      7'd77:    rm_r2_per_r1 = 8'd146;
      7'd78:    rm_r2_per_r1 = 8'd145;
      7'd79:    rm_r2_per_r1 = 8'd145;
      7'd80:    rm_r2_per_r1 = 8'd70;
      7'd81:    rm_r2_per_r1 = 8'd70;
      7'd82:    rm_r2_per_r1 = 8'd70;
      7'd83:    rm_r2_per_r1 = 8'd70;
      7'd84:    rm_r2_per_r1 = 8'd67;
      7'd85:    rm_r2_per_r1 = 8'd79;
      7'd86:    rm_r2_per_r1 = 8'd117;
      7'd87:    rm_r2_per_r1 = 8'd117;
      7'd88:    rm_r2_per_r1 = 8'd118;
      7'd89:    rm_r2_per_r1 = 8'd135;
      7'd90:    rm_r2_per_r1 = 8'd137;
      7'd91:    rm_r2_per_r1 = 8'd139;
      7'd92:    rm_r2_per_r1 = 8'd137;
      7'd93:    rm_r2_per_r1 = 8'd137;
      7'd94:    rm_r2_per_r1 = 8'd137;
      7'd95:    rm_r2_per_r1 = 8'd137;
      7'd96:    rm_r2_per_r1 = 8'd0;
      7'd97:    rm_r2_per_r1 = 8'd3;
      7'd98:    rm_r2_per_r1 = 8'd0;
      7'd99:    rm_r2_per_r1 = 8'd2;
      7'd100:   rm_r2_per_r1 = 8'd1;
      7'd101:   rm_r2_per_r1 = 8'd5;
      7'd102:   rm_r2_per_r1 = 8'd51;
      7'd103:   rm_r2_per_r1 = 8'd48;
      7'd104:   rm_r2_per_r1 = 8'd49;
      7'd105:   rm_r2_per_r1 = 8'd102;
      7'd106:   rm_r2_per_r1 = 8'd106;
      7'd107:   rm_r2_per_r1 = 8'd106;
      7'd108:   rm_r2_per_r1 = 8'd106;
      7'd109:   rm_r2_per_r1 = 8'd108;
      7'd110:   rm_r2_per_r1 = 8'd106;
      7'd111:   rm_r2_per_r1 = 8'd106;
      7'd112:   rm_r2_per_r1 = 8'd97;
      7'd113:   rm_r2_per_r1 = 8'd97;
      7'd114:   rm_r2_per_r1 = 8'd96;
      7'd115:   rm_r2_per_r1 = 8'd100;
      7'd116:   rm_r2_per_r1 = 8'd97;
      7'd117:   rm_r2_per_r1 = 8'd108;
      7'd118:   rm_r2_per_r1 = 8'd162;
      7'd119:   rm_r2_per_r1 = 8'd162;
      7'd120:   rm_r2_per_r1 = 8'd162;
      7'd121:   rm_r2_per_r1 = 8'd189;
      7'd122:   rm_r2_per_r1 = 8'd196;
      7'd123:   rm_r2_per_r1 = 8'd194;
      7'd124:   rm_r2_per_r1 = 8'd196;
      7'd125:   rm_r2_per_r1 = 8'd194;
      7'd126:   rm_r2_per_r1 = 8'd196;
      7'd127:   rm_r2_per_r1 = 8'd196;
      default:  rm_r2_per_r1 = '0;
    endcase
  endfunction

endpackage
