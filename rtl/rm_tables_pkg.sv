// ============================================================================
// rm_tables_pkg.sv    generated tables of the conversion controller
//
// Generated file, do not edit. Rebuild with `make -j3 population`, `make ring-spread`
// (the mismatch members) and `make tables`, population and tables with
// RING_NETLISTS=build/extracted when the tables are to follow the drawn rings.
// Command  python3 tables/rm_tables.py --out rtl/rm_tables_pkg.sv build/population/training_extracted.csv --members build/spread/tt/spec/model/tt_sample_9/ring_table.csv build/spread/tt/spec/model/tt_sample_10/ring_table.csv build/spread/tt/spec/model/tt_sample_11/ring_table.csv build/spread/tt/spec/model/tt_sample_12/ring_table.csv build/spread/tt/spec/model/tt_sample_13/ring_table.csv build/spread/tt/spec/model/tt_sample_14/ring_table.csv build/spread/tt/spec/model/tt_sample_15/ring_table.csv build/spread/tt/spec/model/tt_sample_16/ring_table.csv build/spread/tt/spec/model/tt_sample_17/ring_table.csv build/spread/tt/spec/model/tt_sample_18/ring_table.csv build/spread/tt/spec/model/tt_sample_19/ring_table.csv build/spread/tt/spec/model/tt_sample_20/ring_table.csv build/spread/tt/spec/model/tt_sample_21/ring_table.csv build/spread/tt/spec/model/tt_sample_22/ring_table.csv build/spread/tt/spec/model/tt_sample_23/ring_table.csv build/spread/tt/spec/model/tt_sample_24/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_9/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_10/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_11/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_12/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_13/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_14/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_15/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_16/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_17/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_18/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_19/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_20/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_21/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_22/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_23/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_24/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_9/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_10/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_11/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_12/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_13/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_14/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_15/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_16/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_17/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_18/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_19/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_20/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_21/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_22/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_23/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_24/ring_table.csv
// Input    build/population/training_extracted.csv  sha256 83d91bfe9320372e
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
// Member ss_cold_sample_12 at coordinate -0.35 (-0.39 to -0.32)
// Member ss_cold_sample_20 at coordinate -0.19 (-0.22 to -0.17)
// Member ss_cold_sample_10 at coordinate -0.18 (-0.19 to -0.17)
// Member ss_cold_sample_18 at coordinate -0.11 (-0.14 to -0.10)
// Member draw_4 at coordinate -0.11 (-0.40 to +0.23)
// Member ss_cold_sample_21 at coordinate -0.10 (-0.12 to -0.09)
// Member ss_cold_sample_15 at coordinate -0.07 (-0.08 to -0.05)
// Member ss_cold_sample_11 at coordinate -0.06 (-0.08 to -0.04)
// Member ss_cold_sample_14 at coordinate +0.00 (-0.03 to +0.03)
// Member ss_cold_sample_9 at coordinate +0.04 (+0.03 to +0.05)
// Member ss_cold_sample_13 at coordinate +0.07 (+0.05 to +0.09)
// Member ss_cold_sample_17 at coordinate +0.15 (+0.11 to +0.17)
// Member ss_cold_sample_16 at coordinate +0.18 (+0.13 to +0.21)
// Member ss_cold_sample_23 at coordinate +0.20 (+0.16 to +0.23)
// Member ss_cold_sample_22 at coordinate +0.23 (+0.20 to +0.25)
// Member ss_cold_sample_19 at coordinate +0.28 (+0.22 to +0.32)
// Member ss_cold_sample_24 at coordinate +0.38 (+0.32 to +0.42)
// Member mid_ss at coordinate +0.99 (+0.97 to +1.02)
// Member tt_res_bcs at coordinate +1.02 (+0.80 to +1.25)
// Member draw_8 at coordinate +1.53 (+1.52 to +1.55)
// Member tt_sample_12 at coordinate +1.66 (+1.62 to +1.68)
// Member tt_sample_20 at coordinate +1.82 (+1.80 to +1.83)
// Member tt_sample_10 at coordinate +1.86 (+1.85 to +1.88)
// Member tt_sample_18 at coordinate +1.88 (+1.87 to +1.90)
// Member draw_5 at coordinate +1.91 (+1.87 to +1.96)
// Member tt_sample_21 at coordinate +1.91 (+1.90 to +1.93)
// Member draw_7 at coordinate +1.92 (+1.90 to +1.94)
// Member tt_sample_15 at coordinate +1.94 (+1.93 to +1.96)
// Member tt_sample_11 at coordinate +1.95 (+1.92 to +1.97)
// Member draw_1 at coordinate +1.96 (+1.91 to +2.02)
// Member tt_sample_14 at coordinate +2.03 (+1.99 to +2.05)
// Member tt_sample_9 at coordinate +2.05 (+2.04 to +2.07)
// Member tt_sample_13 at coordinate +2.06 (+2.04 to +2.09)
// Member tt_sample_17 at coordinate +2.15 (+2.12 to +2.17)
// Member tt_sample_16 at coordinate +2.17 (+2.13 to +2.19)
// Member tt_sample_22 at coordinate +2.22 (+2.20 to +2.25)
// Member tt_sample_23 at coordinate +2.23 (+2.19 to +2.26)
// Member tt_sample_19 at coordinate +2.25 (+2.22 to +2.28)
// Member draw_2 at coordinate +2.27 (+2.25 to +2.30)
// Member tt_sample_24 at coordinate +2.35 (+2.32 to +2.38)
// Member draw_9 at coordinate +2.44 (+2.41 to +2.46)
// Member draw_6 at coordinate +2.70 (+2.64 to +2.76)
// Member tt_res_wcs at coordinate +2.71 (+2.57 to +2.89)
// Member draw_3 at coordinate +2.86 (+2.78 to +2.93)
// Member mid_ff at coordinate +2.99 (+2.96 to +3.03)
// Member draw_10 at coordinate +3.46 (+3.33 to +3.64)
// Member ff_hot_sample_12 at coordinate +3.67 (+3.61 to +3.71)
// Member ff_hot_sample_20 at coordinate +3.83 (+3.80 to +3.85)
// Member ff_hot_sample_18 at coordinate +3.88 (+3.86 to +3.90)
// Member ff_hot_sample_10 at coordinate +3.88 (+3.87 to +3.90)
// Member ff_hot_sample_21 at coordinate +3.93 (+3.90 to +3.95)
// Member ff_hot_sample_15 at coordinate +3.96 (+3.95 to +3.98)
// Member ff_hot_sample_11 at coordinate +3.98 (+3.95 to +4.00)
// Member ff_hot_sample_14 at coordinate +4.05 (+4.01 to +4.08)
// Member ff_hot_sample_13 at coordinate +4.07 (+4.04 to +4.09)
// Member ff_hot_sample_9 at coordinate +4.08 (+4.06 to +4.10)
// Member ff_hot_sample_17 at coordinate +4.16 (+4.12 to +4.19)
// Member ff_hot_sample_16 at coordinate +4.17 (+4.13 to +4.21)
// Member ff_hot_sample_22 at coordinate +4.23 (+4.19 to +4.26)
// Member ff_hot_sample_19 at coordinate +4.25 (+4.21 to +4.29)
// Member ff_hot_sample_23 at coordinate +4.27 (+4.22 to +4.31)
// Member ff_hot_sample_24 at coordinate +4.35 (+4.30 to +4.38)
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
  localparam int SLOPE_BITS = 14;
  localparam int SLOPE_BASE = -39672;

  function automatic logic [SLOPE_BITS-1:0] rm_slope(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_slope = 14'd13919;
      7'd1:     rm_slope = 14'd12919;
      7'd2:     rm_slope = 14'd11922;
      7'd3:     rm_slope = 14'd10929;
      7'd4:     rm_slope = 14'd9941;
      7'd5:     rm_slope = 14'd8958;
      7'd6:     rm_slope = 14'd7986;
      7'd7:     rm_slope = 14'd7038;
      7'd8:     rm_slope = 14'd6100;
      7'd9:     rm_slope = 14'd5173;
      7'd10:    rm_slope = 14'd4270;
      7'd11:    rm_slope = 14'd3384;
      7'd12:    rm_slope = 14'd2512;
      7'd13:    rm_slope = 14'd1658;
      7'd14:    rm_slope = 14'd820;
      7'd15:    rm_slope = 14'd0;
      7'd16:    rm_slope = 14'd14059;
      7'd17:    rm_slope = 14'd13067;
      7'd18:    rm_slope = 14'd12078;
      7'd19:    rm_slope = 14'd11093;
      7'd20:    rm_slope = 14'd10112;
      7'd21:    rm_slope = 14'd9137;
      7'd22:    rm_slope = 14'd8169;
      7'd23:    rm_slope = 14'd7220;
      7'd24:    rm_slope = 14'd6280;
      7'd25:    rm_slope = 14'd5347;
      7'd26:    rm_slope = 14'd4440;
      7'd27:    rm_slope = 14'd3544;
      7'd28:    rm_slope = 14'd2659;
      7'd29:    rm_slope = 14'd1785;
      7'd30:    rm_slope = 14'd924;
      7'd31:    rm_slope = 14'd74;
      7'd32:    rm_slope = 14'd14041;
      7'd33:    rm_slope = 14'd13062;
      7'd34:    rm_slope = 14'd12087;
      7'd35:    rm_slope = 14'd11116;
      7'd36:    rm_slope = 14'd10149;
      7'd37:    rm_slope = 14'd9187;
      7'd38:    rm_slope = 14'd8231;
      7'd39:    rm_slope = 14'd7293;
      7'd40:    rm_slope = 14'd6361;
      7'd41:    rm_slope = 14'd5435;
      7'd42:    rm_slope = 14'd4543;
      7'd43:    rm_slope = 14'd3661;
      7'd44:    rm_slope = 14'd2786;
      7'd45:    rm_slope = 14'd1919;
      7'd46:    rm_slope = 14'd1059;
      7'd47:    rm_slope = 14'd207;
      7'd48:    rm_slope = 14'd13375;
      7'd49:    rm_slope = 14'd12454;
      7'd50:    rm_slope = 14'd11538;
      7'd51:    rm_slope = 14'd10625;
      7'd52:    rm_slope = 14'd9717;
      7'd53:    rm_slope = 14'd8812;
      7'd54:    rm_slope = 14'd7915;
      7'd55:    rm_slope = 14'd7040;
      7'd56:    rm_slope = 14'd6169;
      7'd57:    rm_slope = 14'd5303;
      7'd58:    rm_slope = 14'd4452;
      7'd59:    rm_slope = 14'd3606;
      7'd60:    rm_slope = 14'd2763;
      7'd61:    rm_slope = 14'd1924;
      7'd62:    rm_slope = 14'd1089;
      7'd63:    rm_slope = 14'd257;
      7'd64:    rm_slope = 14'd13186;
      7'd65:    rm_slope = 14'd12333;
      7'd66:    rm_slope = 14'd11483;
      7'd67:    rm_slope = 14'd10635;
      7'd68:    rm_slope = 14'd9790;
      7'd69:    rm_slope = 14'd8948;
      7'd70:    rm_slope = 14'd8111;
      7'd71:    rm_slope = 14'd7293;
      7'd72:    rm_slope = 14'd6477;
      7'd73:    rm_slope = 14'd5664;
      7'd74:    rm_slope = 14'd4863;
      7'd75:    rm_slope = 14'd4065;
      7'd76:    rm_slope = 14'd3268;
      7'd77:    rm_slope = 14'd2471;
      7'd78:    rm_slope = 14'd1674;
      7'd79:    rm_slope = 14'd878;
      7'd80:    rm_slope = 14'd13294;
      7'd81:    rm_slope = 14'd12455;
      7'd82:    rm_slope = 14'd11616;
      7'd83:    rm_slope = 14'd10778;
      7'd84:    rm_slope = 14'd9941;
      7'd85:    rm_slope = 14'd9105;
      7'd86:    rm_slope = 14'd8271;
      7'd87:    rm_slope = 14'd7448;
      7'd88:    rm_slope = 14'd6627;
      7'd89:    rm_slope = 14'd5806;
      7'd90:    rm_slope = 14'd5001;
      7'd91:    rm_slope = 14'd4198;
      7'd92:    rm_slope = 14'd3394;
      7'd93:    rm_slope = 14'd2591;
      7'd94:    rm_slope = 14'd1786;
      7'd95:    rm_slope = 14'd981;
      7'd96:    rm_slope = 14'd12771;
      7'd97:    rm_slope = 14'd12016;
      7'd98:    rm_slope = 14'd11258;
      7'd99:    rm_slope = 14'd10497;
      7'd100:   rm_slope = 14'd9734;
      7'd101:   rm_slope = 14'd8967;
      7'd102:   rm_slope = 14'd8194;
      7'd103:   rm_slope = 14'd7379;
      7'd104:   rm_slope = 14'd6563;
      7'd105:   rm_slope = 14'd5746;
      7'd106:   rm_slope = 14'd4960;
      7'd107:   rm_slope = 14'd4174;
      7'd108:   rm_slope = 14'd3384;
      7'd109:   rm_slope = 14'd2590;
      7'd110:   rm_slope = 14'd1792;
      7'd111:   rm_slope = 14'd989;
      7'd112:   rm_slope = 14'd12595;
      7'd113:   rm_slope = 14'd11882;
      7'd114:   rm_slope = 14'd11166;
      7'd115:   rm_slope = 14'd10445;
      7'd116:   rm_slope = 14'd9720;
      7'd117:   rm_slope = 14'd8990;
      7'd118:   rm_slope = 14'd8248;
      7'd119:   rm_slope = 14'd7454;
      7'd120:   rm_slope = 14'd6657;
      7'd121:   rm_slope = 14'd5857;
      7'd122:   rm_slope = 14'd5058;
      7'd123:   rm_slope = 14'd4256;
      7'd124:   rm_slope = 14'd3449;
      7'd125:   rm_slope = 14'd2638;
      7'd126:   rm_slope = 14'd1822;
      7'd127:   rm_slope = 14'd1000;
      default:  rm_slope = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // Curvature of V against M, index 16 * node + temperature,
  // actual value CURVE_BASE + word
  // -------------------------------------------------------------------------
  localparam int CURVE_BITS = 13;
  localparam int CURVE_BASE = -3093;

  function automatic logic [CURVE_BITS-1:0] rm_curve(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_curve = 13'd5988;
      7'd1:     rm_curve = 13'd5871;
      7'd2:     rm_curve = 13'd5727;
      7'd3:     rm_curve = 13'd5555;
      7'd4:     rm_curve = 13'd5354;
      7'd5:     rm_curve = 13'd5123;
      7'd6:     rm_curve = 13'd4852;
      7'd7:     rm_curve = 13'd4515;
      7'd8:     rm_curve = 13'd4143;
      7'd9:     rm_curve = 13'd3735;
      7'd10:    rm_curve = 13'd3238;
      7'd11:    rm_curve = 13'd2692;
      7'd12:    rm_curve = 13'd2100;
      7'd13:    rm_curve = 13'd1461;
      7'd14:    rm_curve = 13'd774;
      7'd15:    rm_curve = 13'd37;
      7'd16:    rm_curve = 13'd5337;
      7'd17:    rm_curve = 13'd5184;
      7'd18:    rm_curve = 13'd5007;
      7'd19:    rm_curve = 13'd4805;
      7'd20:    rm_curve = 13'd4577;
      7'd21:    rm_curve = 13'd4322;
      7'd22:    rm_curve = 13'd4036;
      7'd23:    rm_curve = 13'd3716;
      7'd24:    rm_curve = 13'd3368;
      7'd25:    rm_curve = 13'd2990;
      7'd26:    rm_curve = 13'd2574;
      7'd27:    rm_curve = 13'd2125;
      7'd28:    rm_curve = 13'd1644;
      7'd29:    rm_curve = 13'd1131;
      7'd30:    rm_curve = 13'd583;
      7'd31:    rm_curve = 13'd0;
      7'd32:    rm_curve = 13'd4654;
      7'd33:    rm_curve = 13'd4477;
      7'd34:    rm_curve = 13'd4278;
      7'd35:    rm_curve = 13'd4058;
      7'd36:    rm_curve = 13'd3815;
      7'd37:    rm_curve = 13'd3548;
      7'd38:    rm_curve = 13'd3258;
      7'd39:    rm_curve = 13'd2968;
      7'd40:    rm_curve = 13'd2654;
      7'd41:    rm_curve = 13'd2317;
      7'd42:    rm_curve = 13'd1992;
      7'd43:    rm_curve = 13'd1652;
      7'd44:    rm_curve = 13'd1292;
      7'd45:    rm_curve = 13'd911;
      7'd46:    rm_curve = 13'd509;
      7'd47:    rm_curve = 13'd85;
      7'd48:    rm_curve = 13'd3432;
      7'd49:    rm_curve = 13'd3261;
      7'd50:    rm_curve = 13'd3075;
      7'd51:    rm_curve = 13'd2876;
      7'd52:    rm_curve = 13'd2661;
      7'd53:    rm_curve = 13'd2431;
      7'd54:    rm_curve = 13'd2190;
      7'd55:    rm_curve = 13'd1977;
      7'd56:    rm_curve = 13'd1752;
      7'd57:    rm_curve = 13'd1514;
      7'd58:    rm_curve = 13'd1307;
      7'd59:    rm_curve = 13'd1096;
      7'd60:    rm_curve = 13'd877;
      7'd61:    rm_curve = 13'd650;
      7'd62:    rm_curve = 13'd415;
      7'd63:    rm_curve = 13'd171;
      7'd64:    rm_curve = 13'd2572;
      7'd65:    rm_curve = 13'd2426;
      7'd66:    rm_curve = 13'd2271;
      7'd67:    rm_curve = 13'd2108;
      7'd68:    rm_curve = 13'd1937;
      7'd69:    rm_curve = 13'd1756;
      7'd70:    rm_curve = 13'd1571;
      7'd71:    rm_curve = 13'd1414;
      7'd72:    rm_curve = 13'd1249;
      7'd73:    rm_curve = 13'd1077;
      7'd74:    rm_curve = 13'd968;
      7'd75:    rm_curve = 13'd866;
      7'd76:    rm_curve = 13'd766;
      7'd77:    rm_curve = 13'd666;
      7'd78:    rm_curve = 13'd569;
      7'd79:    rm_curve = 13'd473;
      7'd80:    rm_curve = 13'd2478;
      7'd81:    rm_curve = 13'd2360;
      7'd82:    rm_curve = 13'd2235;
      7'd83:    rm_curve = 13'd2104;
      7'd84:    rm_curve = 13'd1966;
      7'd85:    rm_curve = 13'd1820;
      7'd86:    rm_curve = 13'd1672;
      7'd87:    rm_curve = 13'd1536;
      7'd88:    rm_curve = 13'd1396;
      7'd89:    rm_curve = 13'd1250;
      7'd90:    rm_curve = 13'd1158;
      7'd91:    rm_curve = 13'd1072;
      7'd92:    rm_curve = 13'd987;
      7'd93:    rm_curve = 13'd902;
      7'd94:    rm_curve = 13'd817;
      7'd95:    rm_curve = 13'd733;
      7'd96:    rm_curve = 13'd1899;
      7'd97:    rm_curve = 13'd1857;
      7'd98:    rm_curve = 13'd1817;
      7'd99:    rm_curve = 13'd1778;
      7'd100:   rm_curve = 13'd1741;
      7'd101:   rm_curve = 13'd1706;
      7'd102:   rm_curve = 13'd1667;
      7'd103:   rm_curve = 13'd1568;
      7'd104:   rm_curve = 13'd1467;
      7'd105:   rm_curve = 13'd1363;
      7'd106:   rm_curve = 13'd1372;
      7'd107:   rm_curve = 13'd1400;
      7'd108:   rm_curve = 13'd1437;
      7'd109:   rm_curve = 13'd1482;
      7'd110:   rm_curve = 13'd1536;
      7'd111:   rm_curve = 13'd1599;
      7'd112:   rm_curve = 13'd1755;
      7'd113:   rm_curve = 13'd1741;
      7'd114:   rm_curve = 13'd1730;
      7'd115:   rm_curve = 13'd1723;
      7'd116:   rm_curve = 13'd1720;
      7'd117:   rm_curve = 13'd1721;
      7'd118:   rm_curve = 13'd1724;
      7'd119:   rm_curve = 13'd1693;
      7'd120:   rm_curve = 13'd1664;
      7'd121:   rm_curve = 13'd1639;
      7'd122:   rm_curve = 13'd1637;
      7'd123:   rm_curve = 13'd1642;
      7'd124:   rm_curve = 13'd1652;
      7'd125:   rm_curve = 13'd1668;
      7'd126:   rm_curve = 13'd1689;
      7'd127:   rm_curve = 13'd1716;
      default:  rm_curve = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // V at M equal to zero, less 1.20 V, index 16 * node + temperature,
  // actual value INTERCEPT_BASE + word
  // -------------------------------------------------------------------------
  localparam int INTERCEPT_BITS = 14;
  localparam int INTERCEPT_BASE = -12179;

  function automatic logic [INTERCEPT_BITS-1:0] rm_intercept(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_intercept = 14'd11320;
      7'd1:     rm_intercept = 14'd11585;
      7'd2:     rm_intercept = 14'd11850;
      7'd3:     rm_intercept = 14'd12116;
      7'd4:     rm_intercept = 14'd12383;
      7'd5:     rm_intercept = 14'd12650;
      7'd6:     rm_intercept = 14'd12913;
      7'd7:     rm_intercept = 14'd13163;
      7'd8:     rm_intercept = 14'd13413;
      7'd9:     rm_intercept = 14'd13662;
      7'd10:    rm_intercept = 14'd13926;
      7'd11:    rm_intercept = 14'd14191;
      7'd12:    rm_intercept = 14'd14455;
      7'd13:    rm_intercept = 14'd14717;
      7'd14:    rm_intercept = 14'd14979;
      7'd15:    rm_intercept = 14'd15239;
      7'd16:    rm_intercept = 14'd9538;
      7'd17:    rm_intercept = 14'd9808;
      7'd18:    rm_intercept = 14'd10078;
      7'd19:    rm_intercept = 14'd10349;
      7'd20:    rm_intercept = 14'd10622;
      7'd21:    rm_intercept = 14'd10895;
      7'd22:    rm_intercept = 14'd11167;
      7'd23:    rm_intercept = 14'd11427;
      7'd24:    rm_intercept = 14'd11688;
      7'd25:    rm_intercept = 14'd11949;
      7'd26:    rm_intercept = 14'd12204;
      7'd27:    rm_intercept = 14'd12459;
      7'd28:    rm_intercept = 14'd12714;
      7'd29:    rm_intercept = 14'd12967;
      7'd30:    rm_intercept = 14'd13220;
      7'd31:    rm_intercept = 14'd13473;
      7'd32:    rm_intercept = 14'd7844;
      7'd33:    rm_intercept = 14'd8119;
      7'd34:    rm_intercept = 14'd8395;
      7'd35:    rm_intercept = 14'd8673;
      7'd36:    rm_intercept = 14'd8951;
      7'd37:    rm_intercept = 14'd9231;
      7'd38:    rm_intercept = 14'd9510;
      7'd39:    rm_intercept = 14'd9779;
      7'd40:    rm_intercept = 14'd10049;
      7'd41:    rm_intercept = 14'd10318;
      7'd42:    rm_intercept = 14'd10566;
      7'd43:    rm_intercept = 14'd10811;
      7'd44:    rm_intercept = 14'd11055;
      7'd45:    rm_intercept = 14'd11299;
      7'd46:    rm_intercept = 14'd11542;
      7'd47:    rm_intercept = 14'd11785;
      7'd48:    rm_intercept = 14'd6254;
      7'd49:    rm_intercept = 14'd6566;
      7'd50:    rm_intercept = 14'd6877;
      7'd51:    rm_intercept = 14'd7189;
      7'd52:    rm_intercept = 14'd7502;
      7'd53:    rm_intercept = 14'd7815;
      7'd54:    rm_intercept = 14'd8126;
      7'd55:    rm_intercept = 14'd8416;
      7'd56:    rm_intercept = 14'd8706;
      7'd57:    rm_intercept = 14'd8996;
      7'd58:    rm_intercept = 14'd9262;
      7'd59:    rm_intercept = 14'd9526;
      7'd60:    rm_intercept = 14'd9789;
      7'd61:    rm_intercept = 14'd10051;
      7'd62:    rm_intercept = 14'd10313;
      7'd63:    rm_intercept = 14'd10575;
      7'd64:    rm_intercept = 14'd4508;
      7'd65:    rm_intercept = 14'd4838;
      7'd66:    rm_intercept = 14'd5168;
      7'd67:    rm_intercept = 14'd5497;
      7'd68:    rm_intercept = 14'd5825;
      7'd69:    rm_intercept = 14'd6153;
      7'd70:    rm_intercept = 14'd6478;
      7'd71:    rm_intercept = 14'd6780;
      7'd72:    rm_intercept = 14'd7081;
      7'd73:    rm_intercept = 14'd7380;
      7'd74:    rm_intercept = 14'd7646;
      7'd75:    rm_intercept = 14'd7907;
      7'd76:    rm_intercept = 14'd8168;
      7'd77:    rm_intercept = 14'd8428;
      7'd78:    rm_intercept = 14'd8687;
      7'd79:    rm_intercept = 14'd8945;
      7'd80:    rm_intercept = 14'd2612;
      7'd81:    rm_intercept = 14'd2945;
      7'd82:    rm_intercept = 14'd3276;
      7'd83:    rm_intercept = 14'd3607;
      7'd84:    rm_intercept = 14'd3937;
      7'd85:    rm_intercept = 14'd4266;
      7'd86:    rm_intercept = 14'd4592;
      7'd87:    rm_intercept = 14'd4891;
      7'd88:    rm_intercept = 14'd5190;
      7'd89:    rm_intercept = 14'd5488;
      7'd90:    rm_intercept = 14'd5754;
      7'd91:    rm_intercept = 14'd6016;
      7'd92:    rm_intercept = 14'd6277;
      7'd93:    rm_intercept = 14'd6538;
      7'd94:    rm_intercept = 14'd6798;
      7'd95:    rm_intercept = 14'd7057;
      7'd96:    rm_intercept = 14'd1349;
      7'd97:    rm_intercept = 14'd1710;
      7'd98:    rm_intercept = 14'd2069;
      7'd99:    rm_intercept = 14'd2427;
      7'd100:   rm_intercept = 14'd2782;
      7'd101:   rm_intercept = 14'd3136;
      7'd102:   rm_intercept = 14'd3485;
      7'd103:   rm_intercept = 14'd3801;
      7'd104:   rm_intercept = 14'd4116;
      7'd105:   rm_intercept = 14'd4431;
      7'd106:   rm_intercept = 14'd4706;
      7'd107:   rm_intercept = 14'd4976;
      7'd108:   rm_intercept = 14'd5246;
      7'd109:   rm_intercept = 14'd5515;
      7'd110:   rm_intercept = 14'd5785;
      7'd111:   rm_intercept = 14'd6054;
      7'd112:   rm_intercept = 14'd0;
      7'd113:   rm_intercept = 14'd375;
      7'd114:   rm_intercept = 14'd748;
      7'd115:   rm_intercept = 14'd1118;
      7'd116:   rm_intercept = 14'd1485;
      7'd117:   rm_intercept = 14'd1851;
      7'd118:   rm_intercept = 14'd2201;
      7'd119:   rm_intercept = 14'd2496;
      7'd120:   rm_intercept = 14'd2792;
      7'd121:   rm_intercept = 14'd3088;
      7'd122:   rm_intercept = 14'd3383;
      7'd123:   rm_intercept = 14'd3678;
      7'd124:   rm_intercept = 14'd3974;
      7'd125:   rm_intercept = 14'd4270;
      7'd126:   rm_intercept = 14'd4566;
      7'd127:   rm_intercept = 14'd4863;
      default:  rm_intercept = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // R1 line at 1.20 V, index 16 * node + temperature,
  // actual value R1_REF_BASE + word
  // -------------------------------------------------------------------------
  localparam int R1_REF_BITS = 14;
  localparam int R1_REF_BASE = 12734;

  function automatic logic [R1_REF_BITS-1:0] rm_r1_ref(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_r1_ref = 14'd0;
      7'd1:     rm_r1_ref = 14'd451;
      7'd2:     rm_r1_ref = 14'd902;
      7'd3:     rm_r1_ref = 14'd1353;
      7'd4:     rm_r1_ref = 14'd1804;
      7'd5:     rm_r1_ref = 14'd2255;
      7'd6:     rm_r1_ref = 14'd2710;
      7'd7:     rm_r1_ref = 14'd3182;
      7'd8:     rm_r1_ref = 14'd3653;
      7'd9:     rm_r1_ref = 14'd4125;
      7'd10:    rm_r1_ref = 14'd4597;
      7'd11:    rm_r1_ref = 14'd5069;
      7'd12:    rm_r1_ref = 14'd5542;
      7'd13:    rm_r1_ref = 14'd6014;
      7'd14:    rm_r1_ref = 14'd6486;
      7'd15:    rm_r1_ref = 14'd6958;
      7'd16:    rm_r1_ref = 14'd360;
      7'd17:    rm_r1_ref = 14'd814;
      7'd18:    rm_r1_ref = 14'd1267;
      7'd19:    rm_r1_ref = 14'd1720;
      7'd20:    rm_r1_ref = 14'd2174;
      7'd21:    rm_r1_ref = 14'd2627;
      7'd22:    rm_r1_ref = 14'd3084;
      7'd23:    rm_r1_ref = 14'd3553;
      7'd24:    rm_r1_ref = 14'd4023;
      7'd25:    rm_r1_ref = 14'd4492;
      7'd26:    rm_r1_ref = 14'd4964;
      7'd27:    rm_r1_ref = 14'd5437;
      7'd28:    rm_r1_ref = 14'd5909;
      7'd29:    rm_r1_ref = 14'd6382;
      7'd30:    rm_r1_ref = 14'd6854;
      7'd31:    rm_r1_ref = 14'd7327;
      7'd32:    rm_r1_ref = 14'd720;
      7'd33:    rm_r1_ref = 14'd1176;
      7'd34:    rm_r1_ref = 14'd1632;
      7'd35:    rm_r1_ref = 14'd2088;
      7'd36:    rm_r1_ref = 14'd2544;
      7'd37:    rm_r1_ref = 14'd3000;
      7'd38:    rm_r1_ref = 14'd3457;
      7'd39:    rm_r1_ref = 14'd3924;
      7'd40:    rm_r1_ref = 14'd4392;
      7'd41:    rm_r1_ref = 14'd4859;
      7'd42:    rm_r1_ref = 14'd5331;
      7'd43:    rm_r1_ref = 14'd5804;
      7'd44:    rm_r1_ref = 14'd6277;
      7'd45:    rm_r1_ref = 14'd6750;
      7'd46:    rm_r1_ref = 14'd7222;
      7'd47:    rm_r1_ref = 14'd7695;
      7'd48:    rm_r1_ref = 14'd1462;
      7'd49:    rm_r1_ref = 14'd1927;
      7'd50:    rm_r1_ref = 14'd2392;
      7'd51:    rm_r1_ref = 14'd2857;
      7'd52:    rm_r1_ref = 14'd3322;
      7'd53:    rm_r1_ref = 14'd3787;
      7'd54:    rm_r1_ref = 14'd4253;
      7'd55:    rm_r1_ref = 14'd4726;
      7'd56:    rm_r1_ref = 14'd5200;
      7'd57:    rm_r1_ref = 14'd5673;
      7'd58:    rm_r1_ref = 14'd6148;
      7'd59:    rm_r1_ref = 14'd6623;
      7'd60:    rm_r1_ref = 14'd7099;
      7'd61:    rm_r1_ref = 14'd7574;
      7'd62:    rm_r1_ref = 14'd8049;
      7'd63:    rm_r1_ref = 14'd8524;
      7'd64:    rm_r1_ref = 14'd1808;
      7'd65:    rm_r1_ref = 14'd2275;
      7'd66:    rm_r1_ref = 14'd2741;
      7'd67:    rm_r1_ref = 14'd3208;
      7'd68:    rm_r1_ref = 14'd3674;
      7'd69:    rm_r1_ref = 14'd4141;
      7'd70:    rm_r1_ref = 14'd4608;
      7'd71:    rm_r1_ref = 14'd5080;
      7'd72:    rm_r1_ref = 14'd5553;
      7'd73:    rm_r1_ref = 14'd6025;
      7'd74:    rm_r1_ref = 14'd6498;
      7'd75:    rm_r1_ref = 14'd6970;
      7'd76:    rm_r1_ref = 14'd7443;
      7'd77:    rm_r1_ref = 14'd7916;
      7'd78:    rm_r1_ref = 14'd8388;
      7'd79:    rm_r1_ref = 14'd8861;
      7'd80:    rm_r1_ref = 14'd1961;
      7'd81:    rm_r1_ref = 14'd2427;
      7'd82:    rm_r1_ref = 14'd2893;
      7'd83:    rm_r1_ref = 14'd3358;
      7'd84:    rm_r1_ref = 14'd3824;
      7'd85:    rm_r1_ref = 14'd4290;
      7'd86:    rm_r1_ref = 14'd4756;
      7'd87:    rm_r1_ref = 14'd5227;
      7'd88:    rm_r1_ref = 14'd5699;
      7'd89:    rm_r1_ref = 14'd6170;
      7'd90:    rm_r1_ref = 14'd6642;
      7'd91:    rm_r1_ref = 14'd7114;
      7'd92:    rm_r1_ref = 14'd7586;
      7'd93:    rm_r1_ref = 14'd8058;
      7'd94:    rm_r1_ref = 14'd8530;
      7'd95:    rm_r1_ref = 14'd9002;
      7'd96:    rm_r1_ref = 14'd2874;
      7'd97:    rm_r1_ref = 14'd3345;
      7'd98:    rm_r1_ref = 14'd3815;
      7'd99:    rm_r1_ref = 14'd4286;
      7'd100:   rm_r1_ref = 14'd4757;
      7'd101:   rm_r1_ref = 14'd5227;
      7'd102:   rm_r1_ref = 14'd5699;
      7'd103:   rm_r1_ref = 14'd6174;
      7'd104:   rm_r1_ref = 14'd6650;
      7'd105:   rm_r1_ref = 14'd7125;
      7'd106:   rm_r1_ref = 14'd7601;
      7'd107:   rm_r1_ref = 14'd8077;
      7'd108:   rm_r1_ref = 14'd8553;
      7'd109:   rm_r1_ref = 14'd9029;
      7'd110:   rm_r1_ref = 14'd9505;
      7'd111:   rm_r1_ref = 14'd9981;
      7'd112:   rm_r1_ref = 14'd3453;
      7'd113:   rm_r1_ref = 14'd3925;
      7'd114:   rm_r1_ref = 14'd4398;
      7'd115:   rm_r1_ref = 14'd4870;
      7'd116:   rm_r1_ref = 14'd5343;
      7'd117:   rm_r1_ref = 14'd5815;
      7'd118:   rm_r1_ref = 14'd6289;
      7'd119:   rm_r1_ref = 14'd6766;
      7'd120:   rm_r1_ref = 14'd7243;
      7'd121:   rm_r1_ref = 14'd7720;
      7'd122:   rm_r1_ref = 14'd8198;
      7'd123:   rm_r1_ref = 14'd8675;
      7'd124:   rm_r1_ref = 14'd9152;
      7'd125:   rm_r1_ref = 14'd9629;
      7'd126:   rm_r1_ref = 14'd10106;
      7'd127:   rm_r1_ref = 14'd10583;
      default:  rm_r1_ref = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // R1 line slope per volt, index 16 * node + temperature,
  // actual value R1_PER_VOLT_BASE + word
  // -------------------------------------------------------------------------
  localparam int R1_PER_VOLT_BITS = 13;
  localparam int R1_PER_VOLT_BASE = -6723;

  function automatic logic [R1_PER_VOLT_BITS-1:0] rm_r1_per_volt(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_r1_per_volt = 13'd4924;
      7'd1:     rm_r1_per_volt = 13'd4797;
      7'd2:     rm_r1_per_volt = 13'd4670;
      7'd3:     rm_r1_per_volt = 13'd4544;
      7'd4:     rm_r1_per_volt = 13'd4417;
      7'd5:     rm_r1_per_volt = 13'd4290;
      7'd6:     rm_r1_per_volt = 13'd4156;
      7'd7:     rm_r1_per_volt = 13'd3991;
      7'd8:     rm_r1_per_volt = 13'd3826;
      7'd9:     rm_r1_per_volt = 13'd3661;
      7'd10:    rm_r1_per_volt = 13'd3494;
      7'd11:    rm_r1_per_volt = 13'd3327;
      7'd12:    rm_r1_per_volt = 13'd3160;
      7'd13:    rm_r1_per_volt = 13'd2992;
      7'd14:    rm_r1_per_volt = 13'd2825;
      7'd15:    rm_r1_per_volt = 13'd2658;
      7'd16:    rm_r1_per_volt = 13'd4666;
      7'd17:    rm_r1_per_volt = 13'd4522;
      7'd18:    rm_r1_per_volt = 13'd4379;
      7'd19:    rm_r1_per_volt = 13'd4236;
      7'd20:    rm_r1_per_volt = 13'd4093;
      7'd21:    rm_r1_per_volt = 13'd3949;
      7'd22:    rm_r1_per_volt = 13'd3801;
      7'd23:    rm_r1_per_volt = 13'd3632;
      7'd24:    rm_r1_per_volt = 13'd3463;
      7'd25:    rm_r1_per_volt = 13'd3293;
      7'd26:    rm_r1_per_volt = 13'd3116;
      7'd27:    rm_r1_per_volt = 13'd2938;
      7'd28:    rm_r1_per_volt = 13'd2760;
      7'd29:    rm_r1_per_volt = 13'd2581;
      7'd30:    rm_r1_per_volt = 13'd2403;
      7'd31:    rm_r1_per_volt = 13'd2225;
      7'd32:    rm_r1_per_volt = 13'd4408;
      7'd33:    rm_r1_per_volt = 13'd4248;
      7'd34:    rm_r1_per_volt = 13'd4088;
      7'd35:    rm_r1_per_volt = 13'd3928;
      7'd36:    rm_r1_per_volt = 13'd3768;
      7'd37:    rm_r1_per_volt = 13'd3608;
      7'd38:    rm_r1_per_volt = 13'd3447;
      7'd39:    rm_r1_per_volt = 13'd3273;
      7'd40:    rm_r1_per_volt = 13'd3100;
      7'd41:    rm_r1_per_volt = 13'd2926;
      7'd42:    rm_r1_per_volt = 13'd2738;
      7'd43:    rm_r1_per_volt = 13'd2549;
      7'd44:    rm_r1_per_volt = 13'd2360;
      7'd45:    rm_r1_per_volt = 13'd2171;
      7'd46:    rm_r1_per_volt = 13'd1981;
      7'd47:    rm_r1_per_volt = 13'd1792;
      7'd48:    rm_r1_per_volt = 13'd3969;
      7'd49:    rm_r1_per_volt = 13'd3787;
      7'd50:    rm_r1_per_volt = 13'd3605;
      7'd51:    rm_r1_per_volt = 13'd3423;
      7'd52:    rm_r1_per_volt = 13'd3240;
      7'd53:    rm_r1_per_volt = 13'd3058;
      7'd54:    rm_r1_per_volt = 13'd2875;
      7'd55:    rm_r1_per_volt = 13'd2687;
      7'd56:    rm_r1_per_volt = 13'd2499;
      7'd57:    rm_r1_per_volt = 13'd2311;
      7'd58:    rm_r1_per_volt = 13'd2119;
      7'd59:    rm_r1_per_volt = 13'd1927;
      7'd60:    rm_r1_per_volt = 13'd1735;
      7'd61:    rm_r1_per_volt = 13'd1543;
      7'd62:    rm_r1_per_volt = 13'd1350;
      7'd63:    rm_r1_per_volt = 13'd1158;
      7'd64:    rm_r1_per_volt = 13'd3653;
      7'd65:    rm_r1_per_volt = 13'd3458;
      7'd66:    rm_r1_per_volt = 13'd3263;
      7'd67:    rm_r1_per_volt = 13'd3067;
      7'd68:    rm_r1_per_volt = 13'd2872;
      7'd69:    rm_r1_per_volt = 13'd2677;
      7'd70:    rm_r1_per_volt = 13'd2481;
      7'd71:    rm_r1_per_volt = 13'd2288;
      7'd72:    rm_r1_per_volt = 13'd2095;
      7'd73:    rm_r1_per_volt = 13'd1901;
      7'd74:    rm_r1_per_volt = 13'd1708;
      7'd75:    rm_r1_per_volt = 13'd1515;
      7'd76:    rm_r1_per_volt = 13'd1322;
      7'd77:    rm_r1_per_volt = 13'd1129;
      7'd78:    rm_r1_per_volt = 13'd935;
      7'd79:    rm_r1_per_volt = 13'd742;
      7'd80:    rm_r1_per_volt = 13'd3555;
      7'd81:    rm_r1_per_volt = 13'd3367;
      7'd82:    rm_r1_per_volt = 13'd3178;
      7'd83:    rm_r1_per_volt = 13'd2989;
      7'd84:    rm_r1_per_volt = 13'd2801;
      7'd85:    rm_r1_per_volt = 13'd2612;
      7'd86:    rm_r1_per_volt = 13'd2424;
      7'd87:    rm_r1_per_volt = 13'd2235;
      7'd88:    rm_r1_per_volt = 13'd2047;
      7'd89:    rm_r1_per_volt = 13'd1858;
      7'd90:    rm_r1_per_volt = 13'd1674;
      7'd91:    rm_r1_per_volt = 13'd1490;
      7'd92:    rm_r1_per_volt = 13'd1306;
      7'd93:    rm_r1_per_volt = 13'd1122;
      7'd94:    rm_r1_per_volt = 13'd938;
      7'd95:    rm_r1_per_volt = 13'd754;
      7'd96:    rm_r1_per_volt = 13'd2868;
      7'd97:    rm_r1_per_volt = 13'd2688;
      7'd98:    rm_r1_per_volt = 13'd2507;
      7'd99:    rm_r1_per_volt = 13'd2327;
      7'd100:   rm_r1_per_volt = 13'd2147;
      7'd101:   rm_r1_per_volt = 13'd1967;
      7'd102:   rm_r1_per_volt = 13'd1787;
      7'd103:   rm_r1_per_volt = 13'd1611;
      7'd104:   rm_r1_per_volt = 13'd1435;
      7'd105:   rm_r1_per_volt = 13'd1260;
      7'd106:   rm_r1_per_volt = 13'd1095;
      7'd107:   rm_r1_per_volt = 13'd931;
      7'd108:   rm_r1_per_volt = 13'd767;
      7'd109:   rm_r1_per_volt = 13'd604;
      7'd110:   rm_r1_per_volt = 13'd440;
      7'd111:   rm_r1_per_volt = 13'd276;
      7'd112:   rm_r1_per_volt = 13'd2475;
      7'd113:   rm_r1_per_volt = 13'd2298;
      7'd114:   rm_r1_per_volt = 13'd2121;
      7'd115:   rm_r1_per_volt = 13'd1944;
      7'd116:   rm_r1_per_volt = 13'd1767;
      7'd117:   rm_r1_per_volt = 13'd1590;
      7'd118:   rm_r1_per_volt = 13'd1416;
      7'd119:   rm_r1_per_volt = 13'd1256;
      7'd120:   rm_r1_per_volt = 13'd1097;
      7'd121:   rm_r1_per_volt = 13'd937;
      7'd122:   rm_r1_per_volt = 13'd781;
      7'd123:   rm_r1_per_volt = 13'd625;
      7'd124:   rm_r1_per_volt = 13'd468;
      7'd125:   rm_r1_per_volt = 13'd312;
      7'd126:   rm_r1_per_volt = 13'd156;
      7'd127:   rm_r1_per_volt = 13'd0;
      default:  rm_r1_per_volt = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // R2 at 1.20 V, index 16 * node + temperature,
  // actual value R2_REF_BASE + word
  // -------------------------------------------------------------------------
  localparam int R2_REF_BITS = 14;
  localparam int R2_REF_BASE = 13144;

  function automatic logic [R2_REF_BITS-1:0] rm_r2_ref(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_r2_ref = 14'd0;
      7'd1:     rm_r2_ref = 14'd325;
      7'd2:     rm_r2_ref = 14'd650;
      7'd3:     rm_r2_ref = 14'd975;
      7'd4:     rm_r2_ref = 14'd1300;
      7'd5:     rm_r2_ref = 14'd1625;
      7'd6:     rm_r2_ref = 14'd1957;
      7'd7:     rm_r2_ref = 14'd2310;
      7'd8:     rm_r2_ref = 14'd2662;
      7'd9:     rm_r2_ref = 14'd3015;
      7'd10:    rm_r2_ref = 14'd3360;
      7'd11:    rm_r2_ref = 14'd3704;
      7'd12:    rm_r2_ref = 14'd4048;
      7'd13:    rm_r2_ref = 14'd4392;
      7'd14:    rm_r2_ref = 14'd4737;
      7'd15:    rm_r2_ref = 14'd5081;
      7'd16:    rm_r2_ref = 14'd1281;
      7'd17:    rm_r2_ref = 14'd1599;
      7'd18:    rm_r2_ref = 14'd1918;
      7'd19:    rm_r2_ref = 14'd2236;
      7'd20:    rm_r2_ref = 14'd2555;
      7'd21:    rm_r2_ref = 14'd2873;
      7'd22:    rm_r2_ref = 14'd3196;
      7'd23:    rm_r2_ref = 14'd3537;
      7'd24:    rm_r2_ref = 14'd3878;
      7'd25:    rm_r2_ref = 14'd4219;
      7'd26:    rm_r2_ref = 14'd4564;
      7'd27:    rm_r2_ref = 14'd4910;
      7'd28:    rm_r2_ref = 14'd5256;
      7'd29:    rm_r2_ref = 14'd5602;
      7'd30:    rm_r2_ref = 14'd5947;
      7'd31:    rm_r2_ref = 14'd6293;
      7'd32:    rm_r2_ref = 14'd2561;
      7'd33:    rm_r2_ref = 14'd2873;
      7'd34:    rm_r2_ref = 14'd3185;
      7'd35:    rm_r2_ref = 14'd3497;
      7'd36:    rm_r2_ref = 14'd3809;
      7'd37:    rm_r2_ref = 14'd4121;
      7'd38:    rm_r2_ref = 14'd4435;
      7'd39:    rm_r2_ref = 14'd4764;
      7'd40:    rm_r2_ref = 14'd5094;
      7'd41:    rm_r2_ref = 14'd5423;
      7'd42:    rm_r2_ref = 14'd5769;
      7'd43:    rm_r2_ref = 14'd6116;
      7'd44:    rm_r2_ref = 14'd6463;
      7'd45:    rm_r2_ref = 14'd6811;
      7'd46:    rm_r2_ref = 14'd7158;
      7'd47:    rm_r2_ref = 14'd7505;
      7'd48:    rm_r2_ref = 14'd4254;
      7'd49:    rm_r2_ref = 14'd4549;
      7'd50:    rm_r2_ref = 14'd4845;
      7'd51:    rm_r2_ref = 14'd5140;
      7'd52:    rm_r2_ref = 14'd5436;
      7'd53:    rm_r2_ref = 14'd5731;
      7'd54:    rm_r2_ref = 14'd6029;
      7'd55:    rm_r2_ref = 14'd6346;
      7'd56:    rm_r2_ref = 14'd6664;
      7'd57:    rm_r2_ref = 14'd6981;
      7'd58:    rm_r2_ref = 14'd7312;
      7'd59:    rm_r2_ref = 14'd7645;
      7'd60:    rm_r2_ref = 14'd7979;
      7'd61:    rm_r2_ref = 14'd8312;
      7'd62:    rm_r2_ref = 14'd8645;
      7'd63:    rm_r2_ref = 14'd8978;
      7'd64:    rm_r2_ref = 14'd5654;
      7'd65:    rm_r2_ref = 14'd5939;
      7'd66:    rm_r2_ref = 14'd6223;
      7'd67:    rm_r2_ref = 14'd6508;
      7'd68:    rm_r2_ref = 14'd6792;
      7'd69:    rm_r2_ref = 14'd7077;
      7'd70:    rm_r2_ref = 14'd7363;
      7'd71:    rm_r2_ref = 14'd7669;
      7'd72:    rm_r2_ref = 14'd7975;
      7'd73:    rm_r2_ref = 14'd8281;
      7'd74:    rm_r2_ref = 14'd8605;
      7'd75:    rm_r2_ref = 14'd8932;
      7'd76:    rm_r2_ref = 14'd9259;
      7'd77:    rm_r2_ref = 14'd9586;
      7'd78:    rm_r2_ref = 14'd9913;
      7'd79:    rm_r2_ref = 14'd10240;
      7'd80:    rm_r2_ref = 14'd6943;
      7'd81:    rm_r2_ref = 14'd7222;
      7'd82:    rm_r2_ref = 14'd7501;
      7'd83:    rm_r2_ref = 14'd7780;
      7'd84:    rm_r2_ref = 14'd8059;
      7'd85:    rm_r2_ref = 14'd8337;
      7'd86:    rm_r2_ref = 14'd8619;
      7'd87:    rm_r2_ref = 14'd8922;
      7'd88:    rm_r2_ref = 14'd9224;
      7'd89:    rm_r2_ref = 14'd9527;
      7'd90:    rm_r2_ref = 14'd9848;
      7'd91:    rm_r2_ref = 14'd10172;
      7'd92:    rm_r2_ref = 14'd10495;
      7'd93:    rm_r2_ref = 14'd10818;
      7'd94:    rm_r2_ref = 14'd11142;
      7'd95:    rm_r2_ref = 14'd11465;
      7'd96:    rm_r2_ref = 14'd8859;
      7'd97:    rm_r2_ref = 14'd9118;
      7'd98:    rm_r2_ref = 14'd9378;
      7'd99:    rm_r2_ref = 14'd9637;
      7'd100:   rm_r2_ref = 14'd9897;
      7'd101:   rm_r2_ref = 14'd10156;
      7'd102:   rm_r2_ref = 14'd10418;
      7'd103:   rm_r2_ref = 14'd10703;
      7'd104:   rm_r2_ref = 14'd10987;
      7'd105:   rm_r2_ref = 14'd11271;
      7'd106:   rm_r2_ref = 14'd11580;
      7'd107:   rm_r2_ref = 14'd11891;
      7'd108:   rm_r2_ref = 14'd12202;
      7'd109:   rm_r2_ref = 14'd12513;
      7'd110:   rm_r2_ref = 14'd12825;
      7'd111:   rm_r2_ref = 14'd13136;
      7'd112:   rm_r2_ref = 14'd10472;
      7'd113:   rm_r2_ref = 14'd10719;
      7'd114:   rm_r2_ref = 14'd10965;
      7'd115:   rm_r2_ref = 14'd11211;
      7'd116:   rm_r2_ref = 14'd11457;
      7'd117:   rm_r2_ref = 14'd11704;
      7'd118:   rm_r2_ref = 14'd11959;
      7'd119:   rm_r2_ref = 14'd12246;
      7'd120:   rm_r2_ref = 14'd12534;
      7'd121:   rm_r2_ref = 14'd12821;
      7'd122:   rm_r2_ref = 14'd13109;
      7'd123:   rm_r2_ref = 14'd13396;
      7'd124:   rm_r2_ref = 14'd13684;
      7'd125:   rm_r2_ref = 14'd13971;
      7'd126:   rm_r2_ref = 14'd14258;
      7'd127:   rm_r2_ref = 14'd14546;
      default:  rm_r2_ref = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // Slope of R2 against R1 to the next bin, index 16 * node + temperature,
  // actual value R2_PER_R1_BASE + word
  // -------------------------------------------------------------------------
  localparam int R2_PER_R1_BITS = 8;
  localparam int R2_PER_R1_BASE = 533;

  function automatic logic [R2_PER_R1_BITS-1:0] rm_r2_per_r1(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_r2_per_r1 = 8'd205;
      7'd1:     rm_r2_per_r1 = 8'd205;
      7'd2:     rm_r2_per_r1 = 8'd205;
      7'd3:     rm_r2_per_r1 = 8'd205;
      7'd4:     rm_r2_per_r1 = 8'd205;
      7'd5:     rm_r2_per_r1 = 8'd214;
      7'd6:     rm_r2_per_r1 = 8'd233;
      7'd7:     rm_r2_per_r1 = 8'd232;
      7'd8:     rm_r2_per_r1 = 8'd233;
      7'd9:     rm_r2_per_r1 = 8'd215;
      7'd10:    rm_r2_per_r1 = 8'd213;
      7'd11:    rm_r2_per_r1 = 8'd212;
      7'd12:    rm_r2_per_r1 = 8'd213;
      7'd13:    rm_r2_per_r1 = 8'd215;
      7'd14:    rm_r2_per_r1 = 8'd213;
      7'd15:    rm_r2_per_r1 = 8'd213;
      7'd16:    rm_r2_per_r1 = 8'd184;
      7'd17:    rm_r2_per_r1 = 8'd188;
      7'd18:    rm_r2_per_r1 = 8'd186;
      7'd19:    rm_r2_per_r1 = 8'd187;
      7'd20:    rm_r2_per_r1 = 8'd186;
      7'd21:    rm_r2_per_r1 = 8'd191;
      7'd22:    rm_r2_per_r1 = 8'd212;
      7'd23:    rm_r2_per_r1 = 8'd210;
      7'd24:    rm_r2_per_r1 = 8'd212;
      7'd25:    rm_r2_per_r1 = 8'd215;
      7'd26:    rm_r2_per_r1 = 8'd216;
      7'd27:    rm_r2_per_r1 = 8'd218;
      7'd28:    rm_r2_per_r1 = 8'd216;
      7'd29:    rm_r2_per_r1 = 8'd215;
      7'd30:    rm_r2_per_r1 = 8'd216;
      7'd31:    rm_r2_per_r1 = 8'd216;
      7'd32:    rm_r2_per_r1 = 8'd168;
      7'd33:    rm_r2_per_r1 = 8'd168;
      7'd34:    rm_r2_per_r1 = 8'd168;
      7'd35:    rm_r2_per_r1 = 8'd168;
      7'd36:    rm_r2_per_r1 = 8'd168;
      7'd37:    rm_r2_per_r1 = 8'd171;
      7'd38:    rm_r2_per_r1 = 8'd188;
      7'd39:    rm_r2_per_r1 = 8'd189;
      7'd40:    rm_r2_per_r1 = 8'd188;
      7'd41:    rm_r2_per_r1 = 8'd218;
      7'd42:    rm_r2_per_r1 = 8'd218;
      7'd43:    rm_r2_per_r1 = 8'd218;
      7'd44:    rm_r2_per_r1 = 8'd220;
      7'd45:    rm_r2_per_r1 = 8'd220;
      7'd46:    rm_r2_per_r1 = 8'd218;
      7'd47:    rm_r2_per_r1 = 8'd218;
      7'd48:    rm_r2_per_r1 = 8'd117;
      7'd49:    rm_r2_per_r1 = 8'd119;
      7'd50:    rm_r2_per_r1 = 8'd117;
      7'd51:    rm_r2_per_r1 = 8'd119;
      7'd52:    rm_r2_per_r1 = 8'd117;
      7'd53:    rm_r2_per_r1 = 8'd122;
      7'd54:    rm_r2_per_r1 = 8'd153;
      7'd55:    rm_r2_per_r1 = 8'd154;
      7'd56:    rm_r2_per_r1 = 8'd153;
      7'd57:    rm_r2_per_r1 = 8'd181;
      7'd58:    rm_r2_per_r1 = 8'd185;
      7'd59:    rm_r2_per_r1 = 8'd186;
      7'd60:    rm_r2_per_r1 = 8'd185;
      7'd61:    rm_r2_per_r1 = 8'd185;
      7'd62:    rm_r2_per_r1 = 8'd185;
      7'd63:    rm_r2_per_r1 = 8'd185;
      7'd64:    rm_r2_per_r1 = 8'd92;
      7'd65:    rm_r2_per_r1 = 8'd91;
      7'd66:    rm_r2_per_r1 = 8'd92;
      7'd67:    rm_r2_per_r1 = 8'd91;
      7'd68:    rm_r2_per_r1 = 8'd92;
      7'd69:    rm_r2_per_r1 = 8'd94;
      7'd70:    rm_r2_per_r1 = 8'd131;
      7'd71:    rm_r2_per_r1 = 8'd129;
      7'd72:    rm_r2_per_r1 = 8'd131;
      7'd73:    rm_r2_per_r1 = 8'd168;
      7'd74:    rm_r2_per_r1 = 8'd176;
      7'd75:    rm_r2_per_r1 = 8'd175;
      7'd76:    rm_r2_per_r1 = 8'd175;
      7'd77:    rm_r2_per_r1 = 8'd176;
      7'd78:    rm_r2_per_r1 = 8'd175;
      7'd79:    rm_r2_per_r1 = 8'd175;
      7'd80:    rm_r2_per_r1 = 8'd80;
      7'd81:    rm_r2_per_r1 = 8'd80;
      7'd82:    rm_r2_per_r1 = 8'd81;
      7'd83:    rm_r2_per_r1 = 8'd80;
      7'd84:    rm_r2_per_r1 = 8'd78;
      7'd85:    rm_r2_per_r1 = 8'd87;
      7'd86:    rm_r2_per_r1 = 8'd126;
      7'd87:    rm_r2_per_r1 = 8'd122;
      7'd88:    rm_r2_per_r1 = 8'd126;
      7'd89:    rm_r2_per_r1 = 8'd163;
      7'd90:    rm_r2_per_r1 = 8'd170;
      7'd91:    rm_r2_per_r1 = 8'd168;
      7'd92:    rm_r2_per_r1 = 8'd168;
      7'd93:    rm_r2_per_r1 = 8'd170;
      7'd94:    rm_r2_per_r1 = 8'd168;
      7'd95:    rm_r2_per_r1 = 8'd168;
      7'd96:    rm_r2_per_r1 = 8'd30;
      7'd97:    rm_r2_per_r1 = 8'd33;
      7'd98:    rm_r2_per_r1 = 8'd30;
      7'd99:    rm_r2_per_r1 = 8'd32;
      7'd100:   rm_r2_per_r1 = 8'd31;
      7'd101:   rm_r2_per_r1 = 8'd35;
      7'd102:   rm_r2_per_r1 = 8'd81;
      7'd103:   rm_r2_per_r1 = 8'd78;
      7'd104:   rm_r2_per_r1 = 8'd79;
      7'd105:   rm_r2_per_r1 = 8'd132;
      7'd106:   rm_r2_per_r1 = 8'd136;
      7'd107:   rm_r2_per_r1 = 8'd136;
      7'd108:   rm_r2_per_r1 = 8'd136;
      7'd109:   rm_r2_per_r1 = 8'd138;
      7'd110:   rm_r2_per_r1 = 8'd136;
      7'd111:   rm_r2_per_r1 = 8'd136;
      7'd112:   rm_r2_per_r1 = 8'd3;
      7'd113:   rm_r2_per_r1 = 8'd0;
      7'd114:   rm_r2_per_r1 = 8'd1;
      7'd115:   rm_r2_per_r1 = 8'd0;
      7'd116:   rm_r2_per_r1 = 8'd3;
      7'd117:   rm_r2_per_r1 = 8'd18;
      7'd118:   rm_r2_per_r1 = 8'd83;
      7'd119:   rm_r2_per_r1 = 8'd85;
      7'd120:   rm_r2_per_r1 = 8'd83;
      7'd121:   rm_r2_per_r1 = 8'd84;
      7'd122:   rm_r2_per_r1 = 8'd83;
      7'd123:   rm_r2_per_r1 = 8'd85;
      7'd124:   rm_r2_per_r1 = 8'd83;
      7'd125:   rm_r2_per_r1 = 8'd83;
      7'd126:   rm_r2_per_r1 = 8'd85;
      7'd127:   rm_r2_per_r1 = 8'd85;
      default:  rm_r2_per_r1 = '0;
    endcase
  endfunction

endpackage
