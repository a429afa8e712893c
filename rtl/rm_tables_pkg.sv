// ============================================================================
// rm_tables_pkg.sv    generated tables of the conversion controller
//
// Generated file, do not edit. Rebuild with `make -j3 population`, `make ring-spread`
// (the mismatch members) and `make tables`, population and tables with
// RING_NETLISTS=build/extracted when the tables are to follow the drawn rings.
// Command  python3 tables/rm_tables.py --out rtl/rm_tables_pkg.sv build/population/training_extracted.csv --members build/spread/tt/spec/model/tt_sample_9/ring_table.csv build/spread/tt/spec/model/tt_sample_10/ring_table.csv build/spread/tt/spec/model/tt_sample_11/ring_table.csv build/spread/tt/spec/model/tt_sample_12/ring_table.csv build/spread/tt/spec/model/tt_sample_13/ring_table.csv build/spread/tt/spec/model/tt_sample_14/ring_table.csv build/spread/tt/spec/model/tt_sample_15/ring_table.csv build/spread/tt/spec/model/tt_sample_16/ring_table.csv build/spread/tt/spec/model/tt_sample_17/ring_table.csv build/spread/tt/spec/model/tt_sample_18/ring_table.csv build/spread/tt/spec/model/tt_sample_19/ring_table.csv build/spread/tt/spec/model/tt_sample_20/ring_table.csv build/spread/tt/spec/model/tt_sample_21/ring_table.csv build/spread/tt/spec/model/tt_sample_22/ring_table.csv build/spread/tt/spec/model/tt_sample_23/ring_table.csv build/spread/tt/spec/model/tt_sample_24/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_9/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_10/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_11/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_12/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_13/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_14/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_15/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_16/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_17/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_18/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_19/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_20/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_21/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_22/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_23/ring_table.csv build/spread/ss_cold/spec/model/ss_cold_sample_24/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_9/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_10/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_11/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_12/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_13/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_14/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_15/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_16/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_17/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_18/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_19/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_20/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_21/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_22/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_23/ring_table.csv build/spread/ff_hot/spec/model/ff_hot_sample_24/ring_table.csv
// Input    build/population/training_extracted.csv  sha256 687b3dce4e48dbd6
// Input    build/spread/tt/spec/model/tt_sample_9/ring_table.csv  sha256 9e3f53124d301daf
// Input    build/spread/tt/spec/model/tt_sample_10/ring_table.csv  sha256 2038ecb904187ec7
// Input    build/spread/tt/spec/model/tt_sample_11/ring_table.csv  sha256 ebfd2396a82e35e6
// Input    build/spread/tt/spec/model/tt_sample_12/ring_table.csv  sha256 cb0a03a695ef607a
// Input    build/spread/tt/spec/model/tt_sample_13/ring_table.csv  sha256 f2cbe08360af0abe
// Input    build/spread/tt/spec/model/tt_sample_14/ring_table.csv  sha256 1270ab1e81e0712b
// Input    build/spread/tt/spec/model/tt_sample_15/ring_table.csv  sha256 6aefc49751caa9b9
// Input    build/spread/tt/spec/model/tt_sample_16/ring_table.csv  sha256 7b0acdd0777ad68b
// Input    build/spread/tt/spec/model/tt_sample_17/ring_table.csv  sha256 d108516aec28a10d
// Input    build/spread/tt/spec/model/tt_sample_18/ring_table.csv  sha256 0f39c7389f0ad5bf
// Input    build/spread/tt/spec/model/tt_sample_19/ring_table.csv  sha256 1bda1daf76a8b023
// Input    build/spread/tt/spec/model/tt_sample_20/ring_table.csv  sha256 d6089b6e4ae295f3
// Input    build/spread/tt/spec/model/tt_sample_21/ring_table.csv  sha256 1acc0816d566d41c
// Input    build/spread/tt/spec/model/tt_sample_22/ring_table.csv  sha256 fa0b20f374fee840
// Input    build/spread/tt/spec/model/tt_sample_23/ring_table.csv  sha256 f618556a4d49e98c
// Input    build/spread/tt/spec/model/tt_sample_24/ring_table.csv  sha256 c18ca2366f400d2e
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_9/ring_table.csv  sha256 e1f95fb01c4425c3
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_10/ring_table.csv  sha256 7a6698de8f5cd382
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_11/ring_table.csv  sha256 477848ff85376daa
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_12/ring_table.csv  sha256 f5008e73d037fb8e
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_13/ring_table.csv  sha256 0fd0ae2d4df449ac
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_14/ring_table.csv  sha256 a383c2c3c73814bf
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_15/ring_table.csv  sha256 7977c4d89b252301
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_16/ring_table.csv  sha256 cea3d523444fed09
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_17/ring_table.csv  sha256 dd51d88dd6f668d2
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_18/ring_table.csv  sha256 e102f44d2245bd07
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_19/ring_table.csv  sha256 9951e15160ec0c50
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_20/ring_table.csv  sha256 5362b6c49a8a160a
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_21/ring_table.csv  sha256 5373524fd4000213
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_22/ring_table.csv  sha256 df385015feaba346
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_23/ring_table.csv  sha256 b26267060aa91a79
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_24/ring_table.csv  sha256 0d65c03c3d78497a
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_9/ring_table.csv  sha256 d714c177ef783d3a
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_10/ring_table.csv  sha256 69bb03669e132a4c
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_11/ring_table.csv  sha256 20f7e11b9ee0f80d
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_12/ring_table.csv  sha256 5b56a2c1f9c92ae1
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_13/ring_table.csv  sha256 fdf60555b68bd931
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_14/ring_table.csv  sha256 9a564d8ff8d23043
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_15/ring_table.csv  sha256 14813456c90b12d8
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_16/ring_table.csv  sha256 51245ac70aae6799
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_17/ring_table.csv  sha256 8f98ee5fbb937bea
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_18/ring_table.csv  sha256 cf326959a6d48e40
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_19/ring_table.csv  sha256 918f731bcd7a7293
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_20/ring_table.csv  sha256 e8d7f841f48495ae
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_21/ring_table.csv  sha256 1d71cf6181d2727e
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_22/ring_table.csv  sha256 275e698046aaa5c3
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_23/ring_table.csv  sha256 e987e6619a2302cc
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_24/ring_table.csv  sha256 d5cdc80879dae6eb
// Node 0   coordinate -2
// Node 1   coordinate -1
// Node 2   coordinate +0, ss
// Node 3   coordinate +1
// Node 4   coordinate +2, tt
// Node 5   coordinate +3
// Node 6   coordinate +4, ff
// Node 7   coordinate +5
// Member ss_cold_sample_17 at coordinate -1.39 (-1.46 to -1.34)
// Member ss_cold_sample_19 at coordinate -1.12 (-1.16 to -1.08)
// Member draw_4 at coordinate -0.94 (-1.51 to -0.17)
// Member ss_cold_sample_15 at coordinate -0.85 (-0.87 to -0.84)
// Member ss_cold_sample_23 at coordinate -0.59 (-0.61 to -0.58)
// Member ss_cold_sample_18 at coordinate -0.57 (-0.58 to -0.55)
// Member ss_cold_sample_14 at coordinate -0.55 (-0.60 to -0.52)
// Member ss_cold_sample_24 at coordinate -0.53 (-0.58 to -0.49)
// Member ss_cold_sample_9 at coordinate -0.42 (-0.47 to -0.39)
// Member ss_cold_sample_20 at coordinate -0.16 (-0.19 to -0.15)
// Member ss_cold_sample_11 at coordinate +0.03 (+0.01 to +0.04)
// Member ss_cold_sample_21 at coordinate +0.16 (+0.09 to +0.24)
// Member ss_cold_sample_12 at coordinate +0.17 (+0.14 to +0.19)
// Member ss_cold_sample_13 at coordinate +0.25 (+0.17 to +0.35)
// Member ss_cold_sample_16 at coordinate +0.29 (+0.22 to +0.37)
// Member ss_cold_sample_22 at coordinate +0.29 (+0.23 to +0.36)
// Member ss_cold_sample_10 at coordinate +0.30 (+0.19 to +0.44)
// Member tt_res_bcs at coordinate +0.95 (+0.45 to +1.29)
// Member mid_ss at coordinate +1.01 (+0.96 to +1.08)
// Member draw_8 at coordinate +1.17 (+1.04 to +1.31)
// Member tt_sample_17 at coordinate +1.26 (+1.09 to +1.41)
// Member tt_sample_19 at coordinate +1.40 (+1.22 to +1.56)
// Member tt_sample_15 at coordinate +1.51 (+1.39 to +1.61)
// Member tt_sample_18 at coordinate +1.64 (+1.55 to +1.71)
// Member tt_sample_23 at coordinate +1.69 (+1.59 to +1.76)
// Member tt_sample_14 at coordinate +1.70 (+1.64 to +1.74)
// Member draw_5 at coordinate +1.71 (+1.58 to +1.83)
// Member draw_1 at coordinate +1.75 (+1.59 to +1.90)
// Member tt_sample_9 at coordinate +1.78 (+1.74 to +1.80)
// Member tt_sample_24 at coordinate +1.79 (+1.75 to +1.82)
// Member tt_sample_20 at coordinate +1.95 (+1.90 to +1.96)
// Member draw_7 at coordinate +1.97 (+1.93 to +2.01)
// Member tt_sample_11 at coordinate +2.07 (+2.05 to +2.08)
// Member draw_2 at coordinate +2.12 (+2.03 to +2.21)
// Member tt_sample_21 at coordinate +2.12 (+2.08 to +2.16)
// Member tt_sample_12 at coordinate +2.17 (+2.16 to +2.19)
// Member tt_sample_22 at coordinate +2.23 (+2.21 to +2.26)
// Member tt_sample_13 at coordinate +2.24 (+2.19 to +2.29)
// Member tt_sample_10 at coordinate +2.26 (+2.19 to +2.33)
// Member tt_sample_16 at coordinate +2.30 (+2.26 to +2.33)
// Member draw_9 at coordinate +2.48 (+2.41 to +2.55)
// Member tt_res_wcs at coordinate +2.65 (+2.50 to +2.85)
// Member draw_6 at coordinate +2.86 (+2.72 to +3.05)
// Member mid_ff at coordinate +2.92 (+2.87 to +2.96)
// Member ff_hot_sample_17 at coordinate +3.26 (+3.03 to +3.46)
// Member draw_3 at coordinate +3.27 (+3.02 to +3.60)
// Member ff_hot_sample_19 at coordinate +3.43 (+3.20 to +3.63)
// Member ff_hot_sample_15 at coordinate +3.48 (+3.31 to +3.62)
// Member ff_hot_sample_18 at coordinate +3.57 (+3.43 to +3.68)
// Member ff_hot_sample_14 at coordinate +3.69 (+3.61 to +3.76)
// Member ff_hot_sample_23 at coordinate +3.70 (+3.58 to +3.79)
// Member ff_hot_sample_9 at coordinate +3.79 (+3.73 to +3.84)
// Member draw_10 at coordinate +3.84 (+3.55 to +4.24)
// Member ff_hot_sample_24 at coordinate +3.89 (+3.85 to +3.91)
// Member ff_hot_sample_20 at coordinate +3.98 (+3.94 to +4.01)
// Member ff_hot_sample_11 at coordinate +4.11 (+4.09 to +4.13)
// Member ff_hot_sample_21 at coordinate +4.11 (+4.07 to +4.15)
// Member ff_hot_sample_12 at coordinate +4.20 (+4.19 to +4.23)
// Member ff_hot_sample_22 at coordinate +4.22 (+4.20 to +4.26)
// Member ff_hot_sample_13 at coordinate +4.27 (+4.22 to +4.31)
// Member ff_hot_sample_10 at coordinate +4.28 (+4.21 to +4.33)
// Member ff_hot_sample_16 at coordinate +4.37 (+4.32 to +4.40)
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
  localparam int SLOPE_BASE = -54178;

  function automatic logic [SLOPE_BITS-1:0] rm_slope(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_slope = 15'd24770;
      7'd1:     rm_slope = 15'd23546;
      7'd2:     rm_slope = 15'd22303;
      7'd3:     rm_slope = 15'd21041;
      7'd4:     rm_slope = 15'd19759;
      7'd5:     rm_slope = 15'd18458;
      7'd6:     rm_slope = 15'd17128;
      7'd7:     rm_slope = 15'd15754;
      7'd8:     rm_slope = 15'd14361;
      7'd9:     rm_slope = 15'd12948;
      7'd10:    rm_slope = 15'd11523;
      7'd11:    rm_slope = 15'd10076;
      7'd12:    rm_slope = 15'd8608;
      7'd13:    rm_slope = 15'd7119;
      7'd14:    rm_slope = 15'd5608;
      7'd15:    rm_slope = 15'd4075;
      7'd16:    rm_slope = 15'd25844;
      7'd17:    rm_slope = 15'd24635;
      7'd18:    rm_slope = 15'd23406;
      7'd19:    rm_slope = 15'd22155;
      7'd20:    rm_slope = 15'd20881;
      7'd21:    rm_slope = 15'd19586;
      7'd22:    rm_slope = 15'd18261;
      7'd23:    rm_slope = 15'd16887;
      7'd24:    rm_slope = 15'd15489;
      7'd25:    rm_slope = 15'd14068;
      7'd26:    rm_slope = 15'd12619;
      7'd27:    rm_slope = 15'd11146;
      7'd28:    rm_slope = 15'd9649;
      7'd29:    rm_slope = 15'd8127;
      7'd30:    rm_slope = 15'd6580;
      7'd31:    rm_slope = 15'd5009;
      7'd32:    rm_slope = 15'd26661;
      7'd33:    rm_slope = 15'd25458;
      7'd34:    rm_slope = 15'd24232;
      7'd35:    rm_slope = 15'd22981;
      7'd36:    rm_slope = 15'd21707;
      7'd37:    rm_slope = 15'd20407;
      7'd38:    rm_slope = 15'd19080;
      7'd39:    rm_slope = 15'd17709;
      7'd40:    rm_slope = 15'd16310;
      7'd41:    rm_slope = 15'd14885;
      7'd42:    rm_slope = 15'd13406;
      7'd43:    rm_slope = 15'd11896;
      7'd44:    rm_slope = 15'd10358;
      7'd45:    rm_slope = 15'd8792;
      7'd46:    rm_slope = 15'd7199;
      7'd47:    rm_slope = 15'd5577;
      7'd48:    rm_slope = 15'd25492;
      7'd49:    rm_slope = 15'd24203;
      7'd50:    rm_slope = 15'd22892;
      7'd51:    rm_slope = 15'd21559;
      7'd52:    rm_slope = 15'd20203;
      7'd53:    rm_slope = 15'd18825;
      7'd54:    rm_slope = 15'd17423;
      7'd55:    rm_slope = 15'd15997;
      7'd56:    rm_slope = 15'd14550;
      7'd57:    rm_slope = 15'd13082;
      7'd58:    rm_slope = 15'd11588;
      7'd59:    rm_slope = 15'd10073;
      7'd60:    rm_slope = 15'd8539;
      7'd61:    rm_slope = 15'd6986;
      7'd62:    rm_slope = 15'd5413;
      7'd63:    rm_slope = 15'd3822;
      7'd64:    rm_slope = 15'd25255;
      7'd65:    rm_slope = 15'd23907;
      7'd66:    rm_slope = 15'd22538;
      7'd67:    rm_slope = 15'd21148;
      7'd68:    rm_slope = 15'd19736;
      7'd69:    rm_slope = 15'd18303;
      7'd70:    rm_slope = 15'd16849;
      7'd71:    rm_slope = 15'd15378;
      7'd72:    rm_slope = 15'd13887;
      7'd73:    rm_slope = 15'd12376;
      7'd74:    rm_slope = 15'd10855;
      7'd75:    rm_slope = 15'd9319;
      7'd76:    rm_slope = 15'd7767;
      7'd77:    rm_slope = 15'd6199;
      7'd78:    rm_slope = 15'd4617;
      7'd79:    rm_slope = 15'd3020;
      7'd80:    rm_slope = 15'd24347;
      7'd81:    rm_slope = 15'd22984;
      7'd82:    rm_slope = 15'd21601;
      7'd83:    rm_slope = 15'd20201;
      7'd84:    rm_slope = 15'd18781;
      7'd85:    rm_slope = 15'd17343;
      7'd86:    rm_slope = 15'd15889;
      7'd87:    rm_slope = 15'd14427;
      7'd88:    rm_slope = 15'd12950;
      7'd89:    rm_slope = 15'd11455;
      7'd90:    rm_slope = 15'd9959;
      7'd91:    rm_slope = 15'd8449;
      7'd92:    rm_slope = 15'd6925;
      7'd93:    rm_slope = 15'd5387;
      7'd94:    rm_slope = 15'd3835;
      7'd95:    rm_slope = 15'd2271;
      7'd96:    rm_slope = 15'd22610;
      7'd97:    rm_slope = 15'd21204;
      7'd98:    rm_slope = 15'd19786;
      7'd99:    rm_slope = 15'd18356;
      7'd100:   rm_slope = 15'd16913;
      7'd101:   rm_slope = 15'd15458;
      7'd102:   rm_slope = 15'd13996;
      7'd103:   rm_slope = 15'd12568;
      7'd104:   rm_slope = 15'd11126;
      7'd105:   rm_slope = 15'd9672;
      7'd106:   rm_slope = 15'd8204;
      7'd107:   rm_slope = 15'd6727;
      7'd108:   rm_slope = 15'd5241;
      7'd109:   rm_slope = 15'd3746;
      7'd110:   rm_slope = 15'd2244;
      7'd111:   rm_slope = 15'd735;
      7'd112:   rm_slope = 15'd22070;
      7'd113:   rm_slope = 15'd20562;
      7'd114:   rm_slope = 15'd19049;
      7'd115:   rm_slope = 15'd17529;
      7'd116:   rm_slope = 15'd16005;
      7'd117:   rm_slope = 15'd14475;
      7'd118:   rm_slope = 15'd12969;
      7'd119:   rm_slope = 15'd11576;
      7'd120:   rm_slope = 15'd10172;
      7'd121:   rm_slope = 15'd8758;
      7'd122:   rm_slope = 15'd7320;
      7'd123:   rm_slope = 15'd5872;
      7'd124:   rm_slope = 15'd4416;
      7'd125:   rm_slope = 15'd2951;
      7'd126:   rm_slope = 15'd1479;
      7'd127:   rm_slope = 15'd0;
      default:  rm_slope = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // Curvature of V against M, index 16 * node + temperature,
  // actual value CURVE_BASE + word
  // -------------------------------------------------------------------------
  localparam int CURVE_BITS = 13;
  localparam int CURVE_BASE = 2119;

  function automatic logic [CURVE_BITS-1:0] rm_curve(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_curve = 13'd3083;
      7'd1:     rm_curve = 13'd3319;
      7'd2:     rm_curve = 13'd3557;
      7'd3:     rm_curve = 13'd3795;
      7'd4:     rm_curve = 13'd4034;
      7'd5:     rm_curve = 13'd4273;
      7'd6:     rm_curve = 13'd4507;
      7'd7:     rm_curve = 13'd4705;
      7'd8:     rm_curve = 13'd4892;
      7'd9:     rm_curve = 13'd5067;
      7'd10:    rm_curve = 13'd5302;
      7'd11:    rm_curve = 13'd5539;
      7'd12:    rm_curve = 13'd5769;
      7'd13:    rm_curve = 13'd5991;
      7'd14:    rm_curve = 13'd6203;
      7'd15:    rm_curve = 13'd6404;
      7'd16:    rm_curve = 13'd3250;
      7'd17:    rm_curve = 13'd3517;
      7'd18:    rm_curve = 13'd3788;
      7'd19:    rm_curve = 13'd4062;
      7'd20:    rm_curve = 13'd4338;
      7'd21:    rm_curve = 13'd4615;
      7'd22:    rm_curve = 13'd4889;
      7'd23:    rm_curve = 13'd5146;
      7'd24:    rm_curve = 13'd5396;
      7'd25:    rm_curve = 13'd5638;
      7'd26:    rm_curve = 13'd5865;
      7'd27:    rm_curve = 13'd6079;
      7'd28:    rm_curve = 13'd6278;
      7'd29:    rm_curve = 13'd6458;
      7'd30:    rm_curve = 13'd6619;
      7'd31:    rm_curve = 13'd6757;
      7'd32:    rm_curve = 13'd3420;
      7'd33:    rm_curve = 13'd3702;
      7'd34:    rm_curve = 13'd3987;
      7'd35:    rm_curve = 13'd4273;
      7'd36:    rm_curve = 13'd4560;
      7'd37:    rm_curve = 13'd4846;
      7'd38:    rm_curve = 13'd5133;
      7'd39:    rm_curve = 13'd5429;
      7'd40:    rm_curve = 13'd5721;
      7'd41:    rm_curve = 13'd6009;
      7'd42:    rm_curve = 13'd6195;
      7'd43:    rm_curve = 13'd6346;
      7'd44:    rm_curve = 13'd6470;
      7'd45:    rm_curve = 13'd6562;
      7'd46:    rm_curve = 13'd6619;
      7'd47:    rm_curve = 13'd6636;
      7'd48:    rm_curve = 13'd3669;
      7'd49:    rm_curve = 13'd3869;
      7'd50:    rm_curve = 13'd4062;
      7'd51:    rm_curve = 13'd4245;
      7'd52:    rm_curve = 13'd4417;
      7'd53:    rm_curve = 13'd4577;
      7'd54:    rm_curve = 13'd4720;
      7'd55:    rm_curve = 13'd4850;
      7'd56:    rm_curve = 13'd4961;
      7'd57:    rm_curve = 13'd5052;
      7'd58:    rm_curve = 13'd5076;
      7'd59:    rm_curve = 13'd5064;
      7'd60:    rm_curve = 13'd5018;
      7'd61:    rm_curve = 13'd4934;
      7'd62:    rm_curve = 13'd4808;
      7'd63:    rm_curve = 13'd4637;
      7'd64:    rm_curve = 13'd3798;
      7'd65:    rm_curve = 13'd3942;
      7'd66:    rm_curve = 13'd4072;
      7'd67:    rm_curve = 13'd4185;
      7'd68:    rm_curve = 13'd4280;
      7'd69:    rm_curve = 13'd4355;
      7'd70:    rm_curve = 13'd4408;
      7'd71:    rm_curve = 13'd4450;
      7'd72:    rm_curve = 13'd4465;
      7'd73:    rm_curve = 13'd4450;
      7'd74:    rm_curve = 13'd4360;
      7'd75:    rm_curve = 13'd4228;
      7'd76:    rm_curve = 13'd4054;
      7'd77:    rm_curve = 13'd3837;
      7'd78:    rm_curve = 13'd3572;
      7'd79:    rm_curve = 13'd3255;
      7'd80:    rm_curve = 13'd3236;
      7'd81:    rm_curve = 13'd3330;
      7'd82:    rm_curve = 13'd3409;
      7'd83:    rm_curve = 13'd3472;
      7'd84:    rm_curve = 13'd3517;
      7'd85:    rm_curve = 13'd3543;
      7'd86:    rm_curve = 13'd3548;
      7'd87:    rm_curve = 13'd3535;
      7'd88:    rm_curve = 13'd3497;
      7'd89:    rm_curve = 13'd3431;
      7'd90:    rm_curve = 13'd3340;
      7'd91:    rm_curve = 13'd3218;
      7'd92:    rm_curve = 13'd3065;
      7'd93:    rm_curve = 13'd2876;
      7'd94:    rm_curve = 13'd2649;
      7'd95:    rm_curve = 13'd2381;
      7'd96:    rm_curve = 13'd2714;
      7'd97:    rm_curve = 13'd2715;
      7'd98:    rm_curve = 13'd2698;
      7'd99:    rm_curve = 13'd2663;
      7'd100:   rm_curve = 13'd2607;
      7'd101:   rm_curve = 13'd2529;
      7'd102:   rm_curve = 13'd2438;
      7'd103:   rm_curve = 13'd2418;
      7'd104:   rm_curve = 13'd2381;
      7'd105:   rm_curve = 13'd2325;
      7'd106:   rm_curve = 13'd2164;
      7'd107:   rm_curve = 13'd1963;
      7'd108:   rm_curve = 13'd1731;
      7'd109:   rm_curve = 13'd1465;
      7'd110:   rm_curve = 13'd1162;
      7'd111:   rm_curve = 13'd820;
      7'd112:   rm_curve = 13'd2794;
      7'd113:   rm_curve = 13'd2652;
      7'd114:   rm_curve = 13'd2480;
      7'd115:   rm_curve = 13'd2276;
      7'd116:   rm_curve = 13'd2038;
      7'd117:   rm_curve = 13'd1764;
      7'd118:   rm_curve = 13'd1505;
      7'd119:   rm_curve = 13'd1456;
      7'd120:   rm_curve = 13'd1393;
      7'd121:   rm_curve = 13'd1315;
      7'd122:   rm_curve = 13'd1165;
      7'd123:   rm_curve = 13'd985;
      7'd124:   rm_curve = 13'd780;
      7'd125:   rm_curve = 13'd549;
      7'd126:   rm_curve = 13'd289;
      7'd127:   rm_curve = 13'd0;
      default:  rm_curve = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // V at M equal to zero, less 1.20 V, index 16 * node + temperature,
  // actual value INTERCEPT_BASE + word
  // -------------------------------------------------------------------------
  localparam int INTERCEPT_BITS = 14;
  localparam int INTERCEPT_BASE = -12879;

  function automatic logic [INTERCEPT_BITS-1:0] rm_intercept(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_intercept = 14'd9079;
      7'd1:     rm_intercept = 14'd9341;
      7'd2:     rm_intercept = 14'd9608;
      7'd3:     rm_intercept = 14'd9879;
      7'd4:     rm_intercept = 14'd10154;
      7'd5:     rm_intercept = 14'd10434;
      7'd6:     rm_intercept = 14'd10712;
      7'd7:     rm_intercept = 14'd10973;
      7'd8:     rm_intercept = 14'd11237;
      7'd9:     rm_intercept = 14'd11506;
      7'd10:    rm_intercept = 14'd11783;
      7'd11:    rm_intercept = 14'd12065;
      7'd12:    rm_intercept = 14'd12352;
      7'd13:    rm_intercept = 14'd12643;
      7'd14:    rm_intercept = 14'd12939;
      7'd15:    rm_intercept = 14'd13240;
      7'd16:    rm_intercept = 14'd8106;
      7'd17:    rm_intercept = 14'd8312;
      7'd18:    rm_intercept = 14'd8522;
      7'd19:    rm_intercept = 14'd8736;
      7'd20:    rm_intercept = 14'd8954;
      7'd21:    rm_intercept = 14'd9176;
      7'd22:    rm_intercept = 14'd9398;
      7'd23:    rm_intercept = 14'd9606;
      7'd24:    rm_intercept = 14'd9819;
      7'd25:    rm_intercept = 14'd10035;
      7'd26:    rm_intercept = 14'd10252;
      7'd27:    rm_intercept = 14'd10472;
      7'd28:    rm_intercept = 14'd10696;
      7'd29:    rm_intercept = 14'd10924;
      7'd30:    rm_intercept = 14'd11157;
      7'd31:    rm_intercept = 14'd11394;
      7'd32:    rm_intercept = 14'd7037;
      7'd33:    rm_intercept = 14'd7202;
      7'd34:    rm_intercept = 14'd7370;
      7'd35:    rm_intercept = 14'd7542;
      7'd36:    rm_intercept = 14'd7718;
      7'd37:    rm_intercept = 14'd7897;
      7'd38:    rm_intercept = 14'd8079;
      7'd39:    rm_intercept = 14'd8252;
      7'd40:    rm_intercept = 14'd8428;
      7'd41:    rm_intercept = 14'd8609;
      7'd42:    rm_intercept = 14'd8777;
      7'd43:    rm_intercept = 14'd8947;
      7'd44:    rm_intercept = 14'd9121;
      7'd45:    rm_intercept = 14'd9299;
      7'd46:    rm_intercept = 14'd9480;
      7'd47:    rm_intercept = 14'd9665;
      7'd48:    rm_intercept = 14'd5550;
      7'd49:    rm_intercept = 14'd5798;
      7'd50:    rm_intercept = 14'd6052;
      7'd51:    rm_intercept = 14'd6312;
      7'd52:    rm_intercept = 14'd6577;
      7'd53:    rm_intercept = 14'd6847;
      7'd54:    rm_intercept = 14'd7120;
      7'd55:    rm_intercept = 14'd7380;
      7'd56:    rm_intercept = 14'd7646;
      7'd57:    rm_intercept = 14'd7916;
      7'd58:    rm_intercept = 14'd8178;
      7'd59:    rm_intercept = 14'd8444;
      7'd60:    rm_intercept = 14'd8714;
      7'd61:    rm_intercept = 14'd8989;
      7'd62:    rm_intercept = 14'd9270;
      7'd63:    rm_intercept = 14'd9555;
      7'd64:    rm_intercept = 14'd3890;
      7'd65:    rm_intercept = 14'd4167;
      7'd66:    rm_intercept = 14'd4451;
      7'd67:    rm_intercept = 14'd4741;
      7'd68:    rm_intercept = 14'd5038;
      7'd69:    rm_intercept = 14'd5343;
      7'd70:    rm_intercept = 14'd5652;
      7'd71:    rm_intercept = 14'd5949;
      7'd72:    rm_intercept = 14'd6253;
      7'd73:    rm_intercept = 14'd6563;
      7'd74:    rm_intercept = 14'd6856;
      7'd75:    rm_intercept = 14'd7152;
      7'd76:    rm_intercept = 14'd7453;
      7'd77:    rm_intercept = 14'd7759;
      7'd78:    rm_intercept = 14'd8071;
      7'd79:    rm_intercept = 14'd8388;
      7'd80:    rm_intercept = 14'd2409;
      7'd81:    rm_intercept = 14'd2725;
      7'd82:    rm_intercept = 14'd3048;
      7'd83:    rm_intercept = 14'd3378;
      7'd84:    rm_intercept = 14'd3716;
      7'd85:    rm_intercept = 14'd4061;
      7'd86:    rm_intercept = 14'd4409;
      7'd87:    rm_intercept = 14'd4740;
      7'd88:    rm_intercept = 14'd5077;
      7'd89:    rm_intercept = 14'd5420;
      7'd90:    rm_intercept = 14'd5750;
      7'd91:    rm_intercept = 14'd6084;
      7'd92:    rm_intercept = 14'd6424;
      7'd93:    rm_intercept = 14'd6769;
      7'd94:    rm_intercept = 14'd7119;
      7'd95:    rm_intercept = 14'd7475;
      7'd96:    rm_intercept = 14'd1263;
      7'd97:    rm_intercept = 14'd1653;
      7'd98:    rm_intercept = 14'd2051;
      7'd99:    rm_intercept = 14'd2458;
      7'd100:   rm_intercept = 14'd2873;
      7'd101:   rm_intercept = 14'd3296;
      7'd102:   rm_intercept = 14'd3725;
      7'd103:   rm_intercept = 14'd4138;
      7'd104:   rm_intercept = 14'd4557;
      7'd105:   rm_intercept = 14'd4981;
      7'd106:   rm_intercept = 14'd5373;
      7'd107:   rm_intercept = 14'd5766;
      7'd108:   rm_intercept = 14'd6164;
      7'd109:   rm_intercept = 14'd6568;
      7'd110:   rm_intercept = 14'd6976;
      7'd111:   rm_intercept = 14'd7389;
      7'd112:   rm_intercept = 14'd0;
      7'd113:   rm_intercept = 14'd413;
      7'd114:   rm_intercept = 14'd838;
      7'd115:   rm_intercept = 14'd1274;
      7'd116:   rm_intercept = 14'd1721;
      7'd117:   rm_intercept = 14'd2178;
      7'd118:   rm_intercept = 14'd2637;
      7'd119:   rm_intercept = 14'd3071;
      7'd120:   rm_intercept = 14'd3510;
      7'd121:   rm_intercept = 14'd3954;
      7'd122:   rm_intercept = 14'd4392;
      7'd123:   rm_intercept = 14'd4833;
      7'd124:   rm_intercept = 14'd5281;
      7'd125:   rm_intercept = 14'd5733;
      7'd126:   rm_intercept = 14'd6190;
      7'd127:   rm_intercept = 14'd6653;
      default:  rm_intercept = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // R1 line at 1.20 V, index 16 * node + temperature,
  // actual value R1_REF_BASE + word
  // -------------------------------------------------------------------------
  localparam int R1_REF_BITS = 14;
  localparam int R1_REF_BASE = 13001;

  function automatic logic [R1_REF_BITS-1:0] rm_r1_ref(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_r1_ref = 14'd905;
      7'd1:     rm_r1_ref = 14'd1337;
      7'd2:     rm_r1_ref = 14'd1770;
      7'd3:     rm_r1_ref = 14'd2202;
      7'd4:     rm_r1_ref = 14'd2635;
      7'd5:     rm_r1_ref = 14'd3067;
      7'd6:     rm_r1_ref = 14'd3504;
      7'd7:     rm_r1_ref = 14'd3955;
      7'd8:     rm_r1_ref = 14'd4405;
      7'd9:     rm_r1_ref = 14'd4855;
      7'd10:    rm_r1_ref = 14'd5301;
      7'd11:    rm_r1_ref = 14'd5746;
      7'd12:    rm_r1_ref = 14'd6192;
      7'd13:    rm_r1_ref = 14'd6637;
      7'd14:    rm_r1_ref = 14'd7082;
      7'd15:    rm_r1_ref = 14'd7528;
      7'd16:    rm_r1_ref = 14'd344;
      7'd17:    rm_r1_ref = 14'd762;
      7'd18:    rm_r1_ref = 14'd1180;
      7'd19:    rm_r1_ref = 14'd1598;
      7'd20:    rm_r1_ref = 14'd2016;
      7'd21:    rm_r1_ref = 14'd2434;
      7'd22:    rm_r1_ref = 14'd2855;
      7'd23:    rm_r1_ref = 14'd3288;
      7'd24:    rm_r1_ref = 14'd3722;
      7'd25:    rm_r1_ref = 14'd4155;
      7'd26:    rm_r1_ref = 14'd4591;
      7'd27:    rm_r1_ref = 14'd5026;
      7'd28:    rm_r1_ref = 14'd5461;
      7'd29:    rm_r1_ref = 14'd5897;
      7'd30:    rm_r1_ref = 14'd6332;
      7'd31:    rm_r1_ref = 14'd6767;
      7'd32:    rm_r1_ref = 14'd0;
      7'd33:    rm_r1_ref = 14'd409;
      7'd34:    rm_r1_ref = 14'd818;
      7'd35:    rm_r1_ref = 14'd1227;
      7'd36:    rm_r1_ref = 14'd1636;
      7'd37:    rm_r1_ref = 14'd2045;
      7'd38:    rm_r1_ref = 14'd2455;
      7'd39:    rm_r1_ref = 14'd2876;
      7'd40:    rm_r1_ref = 14'd3297;
      7'd41:    rm_r1_ref = 14'd3719;
      7'd42:    rm_r1_ref = 14'd4149;
      7'd43:    rm_r1_ref = 14'd4580;
      7'd44:    rm_r1_ref = 14'd5011;
      7'd45:    rm_r1_ref = 14'd5442;
      7'd46:    rm_r1_ref = 14'd5874;
      7'd47:    rm_r1_ref = 14'd6305;
      7'd48:    rm_r1_ref = 14'd1009;
      7'd49:    rm_r1_ref = 14'd1446;
      7'd50:    rm_r1_ref = 14'd1883;
      7'd51:    rm_r1_ref = 14'd2321;
      7'd52:    rm_r1_ref = 14'd2758;
      7'd53:    rm_r1_ref = 14'd3195;
      7'd54:    rm_r1_ref = 14'd3635;
      7'd55:    rm_r1_ref = 14'd4085;
      7'd56:    rm_r1_ref = 14'd4535;
      7'd57:    rm_r1_ref = 14'd4986;
      7'd58:    rm_r1_ref = 14'd5441;
      7'd59:    rm_r1_ref = 14'd5897;
      7'd60:    rm_r1_ref = 14'd6354;
      7'd61:    rm_r1_ref = 14'd6810;
      7'd62:    rm_r1_ref = 14'd7266;
      7'd63:    rm_r1_ref = 14'd7722;
      7'd64:    rm_r1_ref = 14'd1485;
      7'd65:    rm_r1_ref = 14'd1939;
      7'd66:    rm_r1_ref = 14'd2392;
      7'd67:    rm_r1_ref = 14'd2845;
      7'd68:    rm_r1_ref = 14'd3299;
      7'd69:    rm_r1_ref = 14'd3752;
      7'd70:    rm_r1_ref = 14'd4206;
      7'd71:    rm_r1_ref = 14'd4671;
      7'd72:    rm_r1_ref = 14'd5136;
      7'd73:    rm_r1_ref = 14'd5600;
      7'd74:    rm_r1_ref = 14'd6072;
      7'd75:    rm_r1_ref = 14'd6544;
      7'd76:    rm_r1_ref = 14'd7016;
      7'd77:    rm_r1_ref = 14'd7489;
      7'd78:    rm_r1_ref = 14'd7961;
      7'd79:    rm_r1_ref = 14'd8433;
      7'd80:    rm_r1_ref = 14'd2193;
      7'd81:    rm_r1_ref = 14'd2663;
      7'd82:    rm_r1_ref = 14'd3134;
      7'd83:    rm_r1_ref = 14'd3604;
      7'd84:    rm_r1_ref = 14'd4074;
      7'd85:    rm_r1_ref = 14'd4544;
      7'd86:    rm_r1_ref = 14'd5015;
      7'd87:    rm_r1_ref = 14'd5497;
      7'd88:    rm_r1_ref = 14'd5978;
      7'd89:    rm_r1_ref = 14'd6459;
      7'd90:    rm_r1_ref = 14'd6945;
      7'd91:    rm_r1_ref = 14'd7431;
      7'd92:    rm_r1_ref = 14'd7917;
      7'd93:    rm_r1_ref = 14'd8404;
      7'd94:    rm_r1_ref = 14'd8890;
      7'd95:    rm_r1_ref = 14'd9376;
      7'd96:    rm_r1_ref = 14'd3249;
      7'd97:    rm_r1_ref = 14'd3742;
      7'd98:    rm_r1_ref = 14'd4236;
      7'd99:    rm_r1_ref = 14'd4729;
      7'd100:   rm_r1_ref = 14'd5222;
      7'd101:   rm_r1_ref = 14'd5716;
      7'd102:   rm_r1_ref = 14'd6210;
      7'd103:   rm_r1_ref = 14'd6713;
      7'd104:   rm_r1_ref = 14'd7216;
      7'd105:   rm_r1_ref = 14'd7720;
      7'd106:   rm_r1_ref = 14'd8227;
      7'd107:   rm_r1_ref = 14'd8735;
      7'd108:   rm_r1_ref = 14'd9243;
      7'd109:   rm_r1_ref = 14'd9751;
      7'd110:   rm_r1_ref = 14'd10259;
      7'd111:   rm_r1_ref = 14'd10767;
      7'd112:   rm_r1_ref = 14'd3908;
      7'd113:   rm_r1_ref = 14'd4417;
      7'd114:   rm_r1_ref = 14'd4925;
      7'd115:   rm_r1_ref = 14'd5433;
      7'd116:   rm_r1_ref = 14'd5942;
      7'd117:   rm_r1_ref = 14'd6450;
      7'd118:   rm_r1_ref = 14'd6961;
      7'd119:   rm_r1_ref = 14'd7480;
      7'd120:   rm_r1_ref = 14'd7999;
      7'd121:   rm_r1_ref = 14'd8518;
      7'd122:   rm_r1_ref = 14'd9037;
      7'd123:   rm_r1_ref = 14'd9556;
      7'd124:   rm_r1_ref = 14'd10074;
      7'd125:   rm_r1_ref = 14'd10593;
      7'd126:   rm_r1_ref = 14'd11112;
      7'd127:   rm_r1_ref = 14'd11630;
      default:  rm_r1_ref = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // R1 line slope per volt, index 16 * node + temperature,
  // actual value R1_PER_VOLT_BASE + word
  // -------------------------------------------------------------------------
  localparam int R1_PER_VOLT_BITS = 12;
  localparam int R1_PER_VOLT_BASE = -2405;

  function automatic logic [R1_PER_VOLT_BITS-1:0] rm_r1_per_volt(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_r1_per_volt = 12'd1775;
      7'd1:     rm_r1_per_volt = 12'd1725;
      7'd2:     rm_r1_per_volt = 12'd1674;
      7'd3:     rm_r1_per_volt = 12'd1624;
      7'd4:     rm_r1_per_volt = 12'd1574;
      7'd5:     rm_r1_per_volt = 12'd1524;
      7'd6:     rm_r1_per_volt = 12'd1473;
      7'd7:     rm_r1_per_volt = 12'd1423;
      7'd8:     rm_r1_per_volt = 12'd1372;
      7'd9:     rm_r1_per_volt = 12'd1321;
      7'd10:    rm_r1_per_volt = 12'd1272;
      7'd11:    rm_r1_per_volt = 12'd1222;
      7'd12:    rm_r1_per_volt = 12'd1173;
      7'd13:    rm_r1_per_volt = 12'd1124;
      7'd14:    rm_r1_per_volt = 12'd1075;
      7'd15:    rm_r1_per_volt = 12'd1026;
      7'd16:    rm_r1_per_volt = 12'd2036;
      7'd17:    rm_r1_per_volt = 12'd1996;
      7'd18:    rm_r1_per_volt = 12'd1955;
      7'd19:    rm_r1_per_volt = 12'd1915;
      7'd20:    rm_r1_per_volt = 12'd1874;
      7'd21:    rm_r1_per_volt = 12'd1834;
      7'd22:    rm_r1_per_volt = 12'd1794;
      7'd23:    rm_r1_per_volt = 12'd1754;
      7'd24:    rm_r1_per_volt = 12'd1714;
      7'd25:    rm_r1_per_volt = 12'd1674;
      7'd26:    rm_r1_per_volt = 12'd1634;
      7'd27:    rm_r1_per_volt = 12'd1594;
      7'd28:    rm_r1_per_volt = 12'd1554;
      7'd29:    rm_r1_per_volt = 12'd1514;
      7'd30:    rm_r1_per_volt = 12'd1475;
      7'd31:    rm_r1_per_volt = 12'd1435;
      7'd32:    rm_r1_per_volt = 12'd2217;
      7'd33:    rm_r1_per_volt = 12'd2182;
      7'd34:    rm_r1_per_volt = 12'd2148;
      7'd35:    rm_r1_per_volt = 12'd2114;
      7'd36:    rm_r1_per_volt = 12'd2079;
      7'd37:    rm_r1_per_volt = 12'd2045;
      7'd38:    rm_r1_per_volt = 12'd2011;
      7'd39:    rm_r1_per_volt = 12'd1977;
      7'd40:    rm_r1_per_volt = 12'd1943;
      7'd41:    rm_r1_per_volt = 12'd1909;
      7'd42:    rm_r1_per_volt = 12'd1874;
      7'd43:    rm_r1_per_volt = 12'd1838;
      7'd44:    rm_r1_per_volt = 12'd1803;
      7'd45:    rm_r1_per_volt = 12'd1767;
      7'd46:    rm_r1_per_volt = 12'd1732;
      7'd47:    rm_r1_per_volt = 12'd1696;
      7'd48:    rm_r1_per_volt = 12'd2037;
      7'd49:    rm_r1_per_volt = 12'd1984;
      7'd50:    rm_r1_per_volt = 12'd1931;
      7'd51:    rm_r1_per_volt = 12'd1878;
      7'd52:    rm_r1_per_volt = 12'd1825;
      7'd53:    rm_r1_per_volt = 12'd1773;
      7'd54:    rm_r1_per_volt = 12'd1719;
      7'd55:    rm_r1_per_volt = 12'd1664;
      7'd56:    rm_r1_per_volt = 12'd1608;
      7'd57:    rm_r1_per_volt = 12'd1553;
      7'd58:    rm_r1_per_volt = 12'd1495;
      7'd59:    rm_r1_per_volt = 12'd1436;
      7'd60:    rm_r1_per_volt = 12'd1377;
      7'd61:    rm_r1_per_volt = 12'd1318;
      7'd62:    rm_r1_per_volt = 12'd1259;
      7'd63:    rm_r1_per_volt = 12'd1200;
      7'd64:    rm_r1_per_volt = 12'd1987;
      7'd65:    rm_r1_per_volt = 12'd1926;
      7'd66:    rm_r1_per_volt = 12'd1865;
      7'd67:    rm_r1_per_volt = 12'd1804;
      7'd68:    rm_r1_per_volt = 12'd1743;
      7'd69:    rm_r1_per_volt = 12'd1683;
      7'd70:    rm_r1_per_volt = 12'd1622;
      7'd71:    rm_r1_per_volt = 12'd1558;
      7'd72:    rm_r1_per_volt = 12'd1495;
      7'd73:    rm_r1_per_volt = 12'd1432;
      7'd74:    rm_r1_per_volt = 12'd1361;
      7'd75:    rm_r1_per_volt = 12'd1290;
      7'd76:    rm_r1_per_volt = 12'd1219;
      7'd77:    rm_r1_per_volt = 12'd1148;
      7'd78:    rm_r1_per_volt = 12'd1077;
      7'd79:    rm_r1_per_volt = 12'd1006;
      7'd80:    rm_r1_per_volt = 12'd1818;
      7'd81:    rm_r1_per_volt = 12'd1744;
      7'd82:    rm_r1_per_volt = 12'd1669;
      7'd83:    rm_r1_per_volt = 12'd1595;
      7'd84:    rm_r1_per_volt = 12'd1521;
      7'd85:    rm_r1_per_volt = 12'd1446;
      7'd86:    rm_r1_per_volt = 12'd1371;
      7'd87:    rm_r1_per_volt = 12'd1293;
      7'd88:    rm_r1_per_volt = 12'd1215;
      7'd89:    rm_r1_per_volt = 12'd1137;
      7'd90:    rm_r1_per_volt = 12'd1054;
      7'd91:    rm_r1_per_volt = 12'd970;
      7'd92:    rm_r1_per_volt = 12'd886;
      7'd93:    rm_r1_per_volt = 12'd803;
      7'd94:    rm_r1_per_volt = 12'd719;
      7'd95:    rm_r1_per_volt = 12'd635;
      7'd96:    rm_r1_per_volt = 12'd1644;
      7'd97:    rm_r1_per_volt = 12'd1554;
      7'd98:    rm_r1_per_volt = 12'd1464;
      7'd99:    rm_r1_per_volt = 12'd1374;
      7'd100:   rm_r1_per_volt = 12'd1284;
      7'd101:   rm_r1_per_volt = 12'd1194;
      7'd102:   rm_r1_per_volt = 12'd1104;
      7'd103:   rm_r1_per_volt = 12'd1010;
      7'd104:   rm_r1_per_volt = 12'd916;
      7'd105:   rm_r1_per_volt = 12'd823;
      7'd106:   rm_r1_per_volt = 12'd722;
      7'd107:   rm_r1_per_volt = 12'd621;
      7'd108:   rm_r1_per_volt = 12'd520;
      7'd109:   rm_r1_per_volt = 12'd419;
      7'd110:   rm_r1_per_volt = 12'd318;
      7'd111:   rm_r1_per_volt = 12'd217;
      7'd112:   rm_r1_per_volt = 12'd1556;
      7'd113:   rm_r1_per_volt = 12'd1456;
      7'd114:   rm_r1_per_volt = 12'd1356;
      7'd115:   rm_r1_per_volt = 12'd1256;
      7'd116:   rm_r1_per_volt = 12'd1157;
      7'd117:   rm_r1_per_volt = 12'd1057;
      7'd118:   rm_r1_per_volt = 12'd956;
      7'd119:   rm_r1_per_volt = 12'd850;
      7'd120:   rm_r1_per_volt = 12'd744;
      7'd121:   rm_r1_per_volt = 12'd638;
      7'd122:   rm_r1_per_volt = 12'd532;
      7'd123:   rm_r1_per_volt = 12'd426;
      7'd124:   rm_r1_per_volt = 12'd319;
      7'd125:   rm_r1_per_volt = 12'd213;
      7'd126:   rm_r1_per_volt = 12'd106;
      7'd127:   rm_r1_per_volt = 12'd0;
      default:  rm_r1_per_volt = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // R2 at 1.20 V, index 16 * node + temperature,
  // actual value R2_REF_BASE + word
  // -------------------------------------------------------------------------
  localparam int R2_REF_BITS = 14;
  localparam int R2_REF_BASE = 15551;

  function automatic logic [R2_REF_BITS-1:0] rm_r2_ref(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_r2_ref = 14'd132;
      7'd1:     rm_r2_ref = 14'd432;
      7'd2:     rm_r2_ref = 14'd731;
      7'd3:     rm_r2_ref = 14'd1030;
      7'd4:     rm_r2_ref = 14'd1330;
      7'd5:     rm_r2_ref = 14'd1629;
      7'd6:     rm_r2_ref = 14'd1936;
      7'd7:     rm_r2_ref = 14'd2266;
      7'd8:     rm_r2_ref = 14'd2595;
      7'd9:     rm_r2_ref = 14'd2925;
      7'd10:    rm_r2_ref = 14'd3249;
      7'd11:    rm_r2_ref = 14'd3571;
      7'd12:    rm_r2_ref = 14'd3894;
      7'd13:    rm_r2_ref = 14'd4216;
      7'd14:    rm_r2_ref = 14'd4539;
      7'd15:    rm_r2_ref = 14'd4862;
      7'd16:    rm_r2_ref = 14'd0;
      7'd17:    rm_r2_ref = 14'd307;
      7'd18:    rm_r2_ref = 14'd613;
      7'd19:    rm_r2_ref = 14'd920;
      7'd20:    rm_r2_ref = 14'd1227;
      7'd21:    rm_r2_ref = 14'd1534;
      7'd22:    rm_r2_ref = 14'd1845;
      7'd23:    rm_r2_ref = 14'd2177;
      7'd24:    rm_r2_ref = 14'd2508;
      7'd25:    rm_r2_ref = 14'd2840;
      7'd26:    rm_r2_ref = 14'd3175;
      7'd27:    rm_r2_ref = 14'd3510;
      7'd28:    rm_r2_ref = 14'd3845;
      7'd29:    rm_r2_ref = 14'd4180;
      7'd30:    rm_r2_ref = 14'd4515;
      7'd31:    rm_r2_ref = 14'd4851;
      7'd32:    rm_r2_ref = 14'd131;
      7'd33:    rm_r2_ref = 14'd442;
      7'd34:    rm_r2_ref = 14'd753;
      7'd35:    rm_r2_ref = 14'd1064;
      7'd36:    rm_r2_ref = 14'd1374;
      7'd37:    rm_r2_ref = 14'd1685;
      7'd38:    rm_r2_ref = 14'd1998;
      7'd39:    rm_r2_ref = 14'd2327;
      7'd40:    rm_r2_ref = 14'd2656;
      7'd41:    rm_r2_ref = 14'd2985;
      7'd42:    rm_r2_ref = 14'd3329;
      7'd43:    rm_r2_ref = 14'd3676;
      7'd44:    rm_r2_ref = 14'd4022;
      7'd45:    rm_r2_ref = 14'd4369;
      7'd46:    rm_r2_ref = 14'd4716;
      7'd47:    rm_r2_ref = 14'd5062;
      7'd48:    rm_r2_ref = 14'd1897;
      7'd49:    rm_r2_ref = 14'd2189;
      7'd50:    rm_r2_ref = 14'd2481;
      7'd51:    rm_r2_ref = 14'd2773;
      7'd52:    rm_r2_ref = 14'd3064;
      7'd53:    rm_r2_ref = 14'd3356;
      7'd54:    rm_r2_ref = 14'd3652;
      7'd55:    rm_r2_ref = 14'd3967;
      7'd56:    rm_r2_ref = 14'd4283;
      7'd57:    rm_r2_ref = 14'd4599;
      7'd58:    rm_r2_ref = 14'd4926;
      7'd59:    rm_r2_ref = 14'd5255;
      7'd60:    rm_r2_ref = 14'd5584;
      7'd61:    rm_r2_ref = 14'd5912;
      7'd62:    rm_r2_ref = 14'd6241;
      7'd63:    rm_r2_ref = 14'd6569;
      7'd64:    rm_r2_ref = 14'd3207;
      7'd65:    rm_r2_ref = 14'd3491;
      7'd66:    rm_r2_ref = 14'd3776;
      7'd67:    rm_r2_ref = 14'd4060;
      7'd68:    rm_r2_ref = 14'd4344;
      7'd69:    rm_r2_ref = 14'd4629;
      7'd70:    rm_r2_ref = 14'd4915;
      7'd71:    rm_r2_ref = 14'd5220;
      7'd72:    rm_r2_ref = 14'd5525;
      7'd73:    rm_r2_ref = 14'd5830;
      7'd74:    rm_r2_ref = 14'd6155;
      7'd75:    rm_r2_ref = 14'd6482;
      7'd76:    rm_r2_ref = 14'd6810;
      7'd77:    rm_r2_ref = 14'd7137;
      7'd78:    rm_r2_ref = 14'd7464;
      7'd79:    rm_r2_ref = 14'd7792;
      7'd80:    rm_r2_ref = 14'd4705;
      7'd81:    rm_r2_ref = 14'd4980;
      7'd82:    rm_r2_ref = 14'd5256;
      7'd83:    rm_r2_ref = 14'd5531;
      7'd84:    rm_r2_ref = 14'd5806;
      7'd85:    rm_r2_ref = 14'd6082;
      7'd86:    rm_r2_ref = 14'd6361;
      7'd87:    rm_r2_ref = 14'd6663;
      7'd88:    rm_r2_ref = 14'd6964;
      7'd89:    rm_r2_ref = 14'd7266;
      7'd90:    rm_r2_ref = 14'd7583;
      7'd91:    rm_r2_ref = 14'd7900;
      7'd92:    rm_r2_ref = 14'd8218;
      7'd93:    rm_r2_ref = 14'd8536;
      7'd94:    rm_r2_ref = 14'd8854;
      7'd95:    rm_r2_ref = 14'd9172;
      7'd96:    rm_r2_ref = 14'd6395;
      7'd97:    rm_r2_ref = 14'd6656;
      7'd98:    rm_r2_ref = 14'd6917;
      7'd99:    rm_r2_ref = 14'd7178;
      7'd100:   rm_r2_ref = 14'd7438;
      7'd101:   rm_r2_ref = 14'd7699;
      7'd102:   rm_r2_ref = 14'd7962;
      7'd103:   rm_r2_ref = 14'd8246;
      7'd104:   rm_r2_ref = 14'd8530;
      7'd105:   rm_r2_ref = 14'd8814;
      7'd106:   rm_r2_ref = 14'd9122;
      7'd107:   rm_r2_ref = 14'd9433;
      7'd108:   rm_r2_ref = 14'd9744;
      7'd109:   rm_r2_ref = 14'd10055;
      7'd110:   rm_r2_ref = 14'd10366;
      7'd111:   rm_r2_ref = 14'd10678;
      7'd112:   rm_r2_ref = 14'd7790;
      7'd113:   rm_r2_ref = 14'd8040;
      7'd114:   rm_r2_ref = 14'd8291;
      7'd115:   rm_r2_ref = 14'd8542;
      7'd116:   rm_r2_ref = 14'd8792;
      7'd117:   rm_r2_ref = 14'd9043;
      7'd118:   rm_r2_ref = 14'd9301;
      7'd119:   rm_r2_ref = 14'd9590;
      7'd120:   rm_r2_ref = 14'd9878;
      7'd121:   rm_r2_ref = 14'd10167;
      7'd122:   rm_r2_ref = 14'd10460;
      7'd123:   rm_r2_ref = 14'd10754;
      7'd124:   rm_r2_ref = 14'd11047;
      7'd125:   rm_r2_ref = 14'd11341;
      7'd126:   rm_r2_ref = 14'd11635;
      7'd127:   rm_r2_ref = 14'd11928;
      default:  rm_r2_ref = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // Slope of R2 against R1 to the next bin, index 16 * node + temperature,
  // actual value R2_PER_R1_BASE + word
  // -------------------------------------------------------------------------
  localparam int R2_PER_R1_BITS = 9;
  localparam int R2_PER_R1_BASE = 503;

  function automatic logic [R2_PER_R1_BITS-1:0] rm_r2_per_r1(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_r2_per_r1 = 9'd208;
      7'd1:     rm_r2_per_r1 = 9'd204;
      7'd2:     rm_r2_per_r1 = 9'd206;
      7'd3:     rm_r2_per_r1 = 9'd206;
      7'd4:     rm_r2_per_r1 = 9'd206;
      7'd5:     rm_r2_per_r1 = 9'd216;
      7'd6:     rm_r2_per_r1 = 9'd246;
      7'd7:     rm_r2_per_r1 = 9'd246;
      7'd8:     rm_r2_per_r1 = 9'd248;
      7'd9:     rm_r2_per_r1 = 9'd241;
      7'd10:    rm_r2_per_r1 = 9'd238;
      7'd11:    rm_r2_per_r1 = 9'd239;
      7'd12:    rm_r2_per_r1 = 9'd238;
      7'd13:    rm_r2_per_r1 = 9'd240;
      7'd14:    rm_r2_per_r1 = 9'd239;
      7'd15:    rm_r2_per_r1 = 9'd239;
      7'd16:    rm_r2_per_r1 = 9'd249;
      7'd17:    rm_r2_per_r1 = 9'd247;
      7'd18:    rm_r2_per_r1 = 9'd249;
      7'd19:    rm_r2_per_r1 = 9'd249;
      7'd20:    rm_r2_per_r1 = 9'd249;
      7'd21:    rm_r2_per_r1 = 9'd253;
      7'd22:    rm_r2_per_r1 = 9'd282;
      7'd23:    rm_r2_per_r1 = 9'd278;
      7'd24:    rm_r2_per_r1 = 9'd282;
      7'd25:    rm_r2_per_r1 = 9'd284;
      7'd26:    rm_r2_per_r1 = 9'd286;
      7'd27:    rm_r2_per_r1 = 9'd286;
      7'd28:    rm_r2_per_r1 = 9'd284;
      7'd29:    rm_r2_per_r1 = 9'd286;
      7'd30:    rm_r2_per_r1 = 9'd288;
      7'd31:    rm_r2_per_r1 = 9'd288;
      7'd32:    rm_r2_per_r1 = 9'd276;
      7'd33:    rm_r2_per_r1 = 9'd276;
      7'd34:    rm_r2_per_r1 = 9'd276;
      7'd35:    rm_r2_per_r1 = 9'd273;
      7'd36:    rm_r2_per_r1 = 9'd276;
      7'd37:    rm_r2_per_r1 = 9'd279;
      7'd38:    rm_r2_per_r1 = 9'd297;
      7'd39:    rm_r2_per_r1 = 9'd297;
      7'd40:    rm_r2_per_r1 = 9'd295;
      7'd41:    rm_r2_per_r1 = 9'd316;
      7'd42:    rm_r2_per_r1 = 9'd321;
      7'd43:    rm_r2_per_r1 = 9'd319;
      7'd44:    rm_r2_per_r1 = 9'd321;
      7'd45:    rm_r2_per_r1 = 9'd320;
      7'd46:    rm_r2_per_r1 = 9'd319;
      7'd47:    rm_r2_per_r1 = 9'd319;
      7'd48:    rm_r2_per_r1 = 9'd181;
      7'd49:    rm_r2_per_r1 = 9'd181;
      7'd50:    rm_r2_per_r1 = 9'd180;
      7'd51:    rm_r2_per_r1 = 9'd179;
      7'd52:    rm_r2_per_r1 = 9'd181;
      7'd53:    rm_r2_per_r1 = 9'd186;
      7'd54:    rm_r2_per_r1 = 9'd214;
      7'd55:    rm_r2_per_r1 = 9'd216;
      7'd56:    rm_r2_per_r1 = 9'd214;
      7'd57:    rm_r2_per_r1 = 9'd233;
      7'd58:    rm_r2_per_r1 = 9'd236;
      7'd59:    rm_r2_per_r1 = 9'd234;
      7'd60:    rm_r2_per_r1 = 9'd234;
      7'd61:    rm_r2_per_r1 = 9'd236;
      7'd62:    rm_r2_per_r1 = 9'd234;
      7'd63:    rm_r2_per_r1 = 9'd234;
      7'd64:    rm_r2_per_r1 = 9'd138;
      7'd65:    rm_r2_per_r1 = 9'd141;
      7'd66:    rm_r2_per_r1 = 9'd139;
      7'd67:    rm_r2_per_r1 = 9'd138;
      7'd68:    rm_r2_per_r1 = 9'd141;
      7'd69:    rm_r2_per_r1 = 9'd142;
      7'd70:    rm_r2_per_r1 = 9'd169;
      7'd71:    rm_r2_per_r1 = 9'd169;
      7'd72:    rm_r2_per_r1 = 9'd170;
      7'd73:    rm_r2_per_r1 = 9'd202;
      7'd74:    rm_r2_per_r1 = 9'd206;
      7'd75:    rm_r2_per_r1 = 9'd209;
      7'd76:    rm_r2_per_r1 = 9'd205;
      7'd77:    rm_r2_per_r1 = 9'd206;
      7'd78:    rm_r2_per_r1 = 9'd209;
      7'd79:    rm_r2_per_r1 = 9'd209;
      7'd80:    rm_r2_per_r1 = 9'd96;
      7'd81:    rm_r2_per_r1 = 9'd97;
      7'd82:    rm_r2_per_r1 = 9'd96;
      7'd83:    rm_r2_per_r1 = 9'd96;
      7'd84:    rm_r2_per_r1 = 9'd98;
      7'd85:    rm_r2_per_r1 = 9'd104;
      7'd86:    rm_r2_per_r1 = 9'd139;
      7'd87:    rm_r2_per_r1 = 9'd138;
      7'd88:    rm_r2_per_r1 = 9'd140;
      7'd89:    rm_r2_per_r1 = 9'd165;
      7'd90:    rm_r2_per_r1 = 9'd165;
      7'd91:    rm_r2_per_r1 = 9'd167;
      7'd92:    rm_r2_per_r1 = 9'd166;
      7'd93:    rm_r2_per_r1 = 9'd167;
      7'd94:    rm_r2_per_r1 = 9'd167;
      7'd95:    rm_r2_per_r1 = 9'd167;
      7'd96:    rm_r2_per_r1 = 9'd39;
      7'd97:    rm_r2_per_r1 = 9'd38;
      7'd98:    rm_r2_per_r1 = 9'd39;
      7'd99:    rm_r2_per_r1 = 9'd37;
      7'd100:   rm_r2_per_r1 = 9'd38;
      7'd101:   rm_r2_per_r1 = 9'd42;
      7'd102:   rm_r2_per_r1 = 9'd75;
      7'd103:   rm_r2_per_r1 = 9'd75;
      7'd104:   rm_r2_per_r1 = 9'd74;
      7'd105:   rm_r2_per_r1 = 9'd119;
      7'd106:   rm_r2_per_r1 = 9'd124;
      7'd107:   rm_r2_per_r1 = 9'd124;
      7'd108:   rm_r2_per_r1 = 9'd124;
      7'd109:   rm_r2_per_r1 = 9'd124;
      7'd110:   rm_r2_per_r1 = 9'd126;
      7'd111:   rm_r2_per_r1 = 9'd126;
      7'd112:   rm_r2_per_r1 = 9'd0;
      7'd113:   rm_r2_per_r1 = 9'd3;
      7'd114:   rm_r2_per_r1 = 9'd3;
      7'd115:   rm_r2_per_r1 = 9'd0;
      7'd116:   rm_r2_per_r1 = 9'd3;
      7'd117:   rm_r2_per_r1 = 9'd14;
      7'd118:   rm_r2_per_r1 = 9'd67;
      7'd119:   rm_r2_per_r1 = 9'd65;
      7'd120:   rm_r2_per_r1 = 9'd67;
      7'd121:   rm_r2_per_r1 = 9'd75;
      7'd122:   rm_r2_per_r1 = 9'd77;
      7'd123:   rm_r2_per_r1 = 9'd76;
      7'd124:   rm_r2_per_r1 = 9'd77;
      7'd125:   rm_r2_per_r1 = 9'd77;
      7'd126:   rm_r2_per_r1 = 9'd76;
      7'd127:   rm_r2_per_r1 = 9'd76;
      default:  rm_r2_per_r1 = '0;
    endcase
  endfunction

endpackage
