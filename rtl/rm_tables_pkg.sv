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
  localparam int NODE_BITS     = 3;
  localparam int NODES         = 8;
  localparam int NODE_BIAS     = 2;
  localparam int FRACTION_BITS = 2;
  localparam int POSITION_W    = 5;
  localparam int POSITION_MAX  = 28;
  localparam int OFFSET_BITS   = 10;
  localparam int OFFSET_SHIFT  = 4;
  localparam int TEMP_BINS     = 16;
  localparam int INDEX_W       = 7;
  localparam int CODE_REF      = 19661;
  localparam int RATIO_FRAC    = 16;
  localparam int M_FRAC        = 20;
  localparam int QUOTIENT_W    = 23;
  localparam int VOLT_FRAC     = 8;
  localparam int VOLT_SHIFT    = 16;
  localparam int CURVE_SHIFT   = 16;
  localparam int R1_SHIFT      = 26;
  localparam int R2_SLOPE_FRAC = 16;
  localparam int OPERAND_W     = 24;
  localparam int SLOPE_W       = 24;
  localparam int CURVE_W       = 24;
  localparam int INTERCEPT_W   = 28;
  localparam int RATIO_REF_W   = 20;
  localparam int R1_SLOPE_W    = 24;
  localparam int R2_SLOPE_W    = 24;
  localparam int GAP_W         = 32;
  localparam int SHARE_FRAC    = 12;
  localparam int SHARE_W       = 14;

  // -------------------------------------------------------------------------
  // Slope of V against M, index 16 * node + temperature
  // -------------------------------------------------------------------------
  function automatic logic signed [SLOPE_W-1:0] rm_slope(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_slope = -24'sd117630;
      7'd1:     rm_slope = -24'sd122528;
      7'd2:     rm_slope = -24'sd127500;
      7'd3:     rm_slope = -24'sd132550;
      7'd4:     rm_slope = -24'sd137676;
      7'd5:     rm_slope = -24'sd142880;
      7'd6:     rm_slope = -24'sd148199;
      7'd7:     rm_slope = -24'sd153695;
      7'd8:     rm_slope = -24'sd159268;
      7'd9:     rm_slope = -24'sd164918;
      7'd10:    rm_slope = -24'sd170622;
      7'd11:    rm_slope = -24'sd176407;
      7'd12:    rm_slope = -24'sd182279;
      7'd13:    rm_slope = -24'sd188236;
      7'd14:    rm_slope = -24'sd194280;
      7'd15:    rm_slope = -24'sd200410;
      7'd16:    rm_slope = -24'sd113338;
      7'd17:    rm_slope = -24'sd118171;
      7'd18:    rm_slope = -24'sd123089;
      7'd19:    rm_slope = -24'sd128094;
      7'd20:    rm_slope = -24'sd133187;
      7'd21:    rm_slope = -24'sd138369;
      7'd22:    rm_slope = -24'sd143668;
      7'd23:    rm_slope = -24'sd149165;
      7'd24:    rm_slope = -24'sd154755;
      7'd25:    rm_slope = -24'sd160441;
      7'd26:    rm_slope = -24'sd166235;
      7'd27:    rm_slope = -24'sd172127;
      7'd28:    rm_slope = -24'sd178117;
      7'd29:    rm_slope = -24'sd184204;
      7'd30:    rm_slope = -24'sd190390;
      7'd31:    rm_slope = -24'sd196674;
      7'd32:    rm_slope = -24'sd110070;
      7'd33:    rm_slope = -24'sd114881;
      7'd34:    rm_slope = -24'sd119785;
      7'd35:    rm_slope = -24'sd124786;
      7'd36:    rm_slope = -24'sd129885;
      7'd37:    rm_slope = -24'sd135083;
      7'd38:    rm_slope = -24'sd140391;
      7'd39:    rm_slope = -24'sd145877;
      7'd40:    rm_slope = -24'sd151470;
      7'd41:    rm_slope = -24'sd157171;
      7'd42:    rm_slope = -24'sd163089;
      7'd43:    rm_slope = -24'sd169129;
      7'd44:    rm_slope = -24'sd175280;
      7'd45:    rm_slope = -24'sd181542;
      7'd46:    rm_slope = -24'sd187917;
      7'd47:    rm_slope = -24'sd194405;
      7'd48:    rm_slope = -24'sd114746;
      7'd49:    rm_slope = -24'sd119900;
      7'd50:    rm_slope = -24'sd125142;
      7'd51:    rm_slope = -24'sd130476;
      7'd52:    rm_slope = -24'sd135899;
      7'd53:    rm_slope = -24'sd141414;
      7'd54:    rm_slope = -24'sd147021;
      7'd55:    rm_slope = -24'sd152724;
      7'd56:    rm_slope = -24'sd158512;
      7'd57:    rm_slope = -24'sd164386;
      7'd58:    rm_slope = -24'sd170362;
      7'd59:    rm_slope = -24'sd176419;
      7'd60:    rm_slope = -24'sd182555;
      7'd61:    rm_slope = -24'sd188769;
      7'd62:    rm_slope = -24'sd195059;
      7'd63:    rm_slope = -24'sd201424;
      7'd64:    rm_slope = -24'sd115693;
      7'd65:    rm_slope = -24'sd121083;
      7'd66:    rm_slope = -24'sd126558;
      7'd67:    rm_slope = -24'sd132120;
      7'd68:    rm_slope = -24'sd137767;
      7'd69:    rm_slope = -24'sd143499;
      7'd70:    rm_slope = -24'sd149314;
      7'd71:    rm_slope = -24'sd155199;
      7'd72:    rm_slope = -24'sd161165;
      7'd73:    rm_slope = -24'sd167210;
      7'd74:    rm_slope = -24'sd173293;
      7'd75:    rm_slope = -24'sd179437;
      7'd76:    rm_slope = -24'sd185645;
      7'd77:    rm_slope = -24'sd191915;
      7'd78:    rm_slope = -24'sd198244;
      7'd79:    rm_slope = -24'sd204631;
      7'd80:    rm_slope = -24'sd119324;
      7'd81:    rm_slope = -24'sd124778;
      7'd82:    rm_slope = -24'sd130306;
      7'd83:    rm_slope = -24'sd135910;
      7'd84:    rm_slope = -24'sd141588;
      7'd85:    rm_slope = -24'sd147340;
      7'd86:    rm_slope = -24'sd153158;
      7'd87:    rm_slope = -24'sd159002;
      7'd88:    rm_slope = -24'sd164914;
      7'd89:    rm_slope = -24'sd170891;
      7'd90:    rm_slope = -24'sd176877;
      7'd91:    rm_slope = -24'sd182916;
      7'd92:    rm_slope = -24'sd189013;
      7'd93:    rm_slope = -24'sd195165;
      7'd94:    rm_slope = -24'sd201371;
      7'd95:    rm_slope = -24'sd207630;
      7'd96:    rm_slope = -24'sd126271;
      7'd97:    rm_slope = -24'sd131894;
      7'd98:    rm_slope = -24'sd137567;
      7'd99:    rm_slope = -24'sd143289;
      7'd100:   rm_slope = -24'sd149061;
      7'd101:   rm_slope = -24'sd154881;
      7'd102:   rm_slope = -24'sd160728;
      7'd103:   rm_slope = -24'sd166441;
      7'd104:   rm_slope = -24'sd172207;
      7'd105:   rm_slope = -24'sd178025;
      7'd106:   rm_slope = -24'sd183896;
      7'd107:   rm_slope = -24'sd189805;
      7'd108:   rm_slope = -24'sd195749;
      7'd109:   rm_slope = -24'sd201726;
      7'd110:   rm_slope = -24'sd207735;
      7'd111:   rm_slope = -24'sd213772;
      7'd112:   rm_slope = -24'sd128431;
      7'd113:   rm_slope = -24'sd134462;
      7'd114:   rm_slope = -24'sd140517;
      7'd115:   rm_slope = -24'sd146595;
      7'd116:   rm_slope = -24'sd152694;
      7'd117:   rm_slope = -24'sd158812;
      7'd118:   rm_slope = -24'sd164835;
      7'd119:   rm_slope = -24'sd170409;
      7'd120:   rm_slope = -24'sd176025;
      7'd121:   rm_slope = -24'sd181682;
      7'd122:   rm_slope = -24'sd187433;
      7'd123:   rm_slope = -24'sd193224;
      7'd124:   rm_slope = -24'sd199049;
      7'd125:   rm_slope = -24'sd204907;
      7'd126:   rm_slope = -24'sd210794;
      7'd127:   rm_slope = -24'sd216710;
      default:  rm_slope = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // Curvature of V against M, index 16 * node + temperature
  // -------------------------------------------------------------------------
  function automatic logic signed [CURVE_W-1:0] rm_curve(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_curve = 24'sd20810;
      7'd1:     rm_curve = 24'sd21753;
      7'd2:     rm_curve = 24'sd22703;
      7'd3:     rm_curve = 24'sd23657;
      7'd4:     rm_curve = 24'sd24613;
      7'd5:     rm_curve = 24'sd25569;
      7'd6:     rm_curve = 24'sd26502;
      7'd7:     rm_curve = 24'sd27296;
      7'd8:     rm_curve = 24'sd28046;
      7'd9:     rm_curve = 24'sd28745;
      7'd10:    rm_curve = 24'sd29685;
      7'd11:    rm_curve = 24'sd30633;
      7'd12:    rm_curve = 24'sd31553;
      7'd13:    rm_curve = 24'sd32441;
      7'd14:    rm_curve = 24'sd33289;
      7'd15:    rm_curve = 24'sd34093;
      7'd16:    rm_curve = 24'sd21474;
      7'd17:    rm_curve = 24'sd22545;
      7'd18:    rm_curve = 24'sd23630;
      7'd19:    rm_curve = 24'sd24724;
      7'd20:    rm_curve = 24'sd25827;
      7'd21:    rm_curve = 24'sd26935;
      7'd22:    rm_curve = 24'sd28034;
      7'd23:    rm_curve = 24'sd29061;
      7'd24:    rm_curve = 24'sd30061;
      7'd25:    rm_curve = 24'sd31028;
      7'd26:    rm_curve = 24'sd31937;
      7'd27:    rm_curve = 24'sd32792;
      7'd28:    rm_curve = 24'sd33586;
      7'd29:    rm_curve = 24'sd34310;
      7'd30:    rm_curve = 24'sd34953;
      7'd31:    rm_curve = 24'sd35504;
      7'd32:    rm_curve = 24'sd22156;
      7'd33:    rm_curve = 24'sd23284;
      7'd34:    rm_curve = 24'sd24422;
      7'd35:    rm_curve = 24'sd25567;
      7'd36:    rm_curve = 24'sd26714;
      7'd37:    rm_curve = 24'sd27861;
      7'd38:    rm_curve = 24'sd29007;
      7'd39:    rm_curve = 24'sd30191;
      7'd40:    rm_curve = 24'sd31362;
      7'd41:    rm_curve = 24'sd32513;
      7'd42:    rm_curve = 24'sd33255;
      7'd43:    rm_curve = 24'sd33861;
      7'd44:    rm_curve = 24'sd34355;
      7'd45:    rm_curve = 24'sd34725;
      7'd46:    rm_curve = 24'sd34952;
      7'd47:    rm_curve = 24'sd35021;
      7'd48:    rm_curve = 24'sd23152;
      7'd49:    rm_curve = 24'sd23953;
      7'd50:    rm_curve = 24'sd24723;
      7'd51:    rm_curve = 24'sd25456;
      7'd52:    rm_curve = 24'sd26146;
      7'd53:    rm_curve = 24'sd26784;
      7'd54:    rm_curve = 24'sd27354;
      7'd55:    rm_curve = 24'sd27874;
      7'd56:    rm_curve = 24'sd28320;
      7'd57:    rm_curve = 24'sd28683;
      7'd58:    rm_curve = 24'sd28780;
      7'd59:    rm_curve = 24'sd28733;
      7'd60:    rm_curve = 24'sd28548;
      7'd61:    rm_curve = 24'sd28211;
      7'd62:    rm_curve = 24'sd27708;
      7'd63:    rm_curve = 24'sd27024;
      7'd64:    rm_curve = 24'sd23669;
      7'd65:    rm_curve = 24'sd24244;
      7'd66:    rm_curve = 24'sd24762;
      7'd67:    rm_curve = 24'sd25215;
      7'd68:    rm_curve = 24'sd25596;
      7'd69:    rm_curve = 24'sd25895;
      7'd70:    rm_curve = 24'sd26109;
      7'd71:    rm_curve = 24'sd26276;
      7'd72:    rm_curve = 24'sd26336;
      7'd73:    rm_curve = 24'sd26277;
      7'd74:    rm_curve = 24'sd25916;
      7'd75:    rm_curve = 24'sd25386;
      7'd76:    rm_curve = 24'sd24693;
      7'd77:    rm_curve = 24'sd23823;
      7'd78:    rm_curve = 24'sd22762;
      7'd79:    rm_curve = 24'sd21495;
      7'd80:    rm_curve = 24'sd21421;
      7'd81:    rm_curve = 24'sd21795;
      7'd82:    rm_curve = 24'sd22111;
      7'd83:    rm_curve = 24'sd22363;
      7'd84:    rm_curve = 24'sd22545;
      7'd85:    rm_curve = 24'sd22649;
      7'd86:    rm_curve = 24'sd22669;
      7'd87:    rm_curve = 24'sd22617;
      7'd88:    rm_curve = 24'sd22464;
      7'd89:    rm_curve = 24'sd22200;
      7'd90:    rm_curve = 24'sd21834;
      7'd91:    rm_curve = 24'sd21350;
      7'd92:    rm_curve = 24'sd20734;
      7'd93:    rm_curve = 24'sd19979;
      7'd94:    rm_curve = 24'sd19071;
      7'd95:    rm_curve = 24'sd18002;
      7'd96:    rm_curve = 24'sd19333;
      7'd97:    rm_curve = 24'sd19335;
      7'd98:    rm_curve = 24'sd19269;
      7'd99:    rm_curve = 24'sd19128;
      7'd100:   rm_curve = 24'sd18905;
      7'd101:   rm_curve = 24'sd18594;
      7'd102:   rm_curve = 24'sd18228;
      7'd103:   rm_curve = 24'sd18148;
      7'd104:   rm_curve = 24'sd17998;
      7'd105:   rm_curve = 24'sd17774;
      7'd106:   rm_curve = 24'sd17130;
      7'd107:   rm_curve = 24'sd16330;
      7'd108:   rm_curve = 24'sd15401;
      7'd109:   rm_curve = 24'sd14335;
      7'd110:   rm_curve = 24'sd13122;
      7'd111:   rm_curve = 24'sd11755;
      7'd112:   rm_curve = 24'sd19651;
      7'd113:   rm_curve = 24'sd19082;
      7'd114:   rm_curve = 24'sd18395;
      7'd115:   rm_curve = 24'sd17581;
      7'd116:   rm_curve = 24'sd16630;
      7'd117:   rm_curve = 24'sd15533;
      7'd118:   rm_curve = 24'sd14497;
      7'd119:   rm_curve = 24'sd14300;
      7'd120:   rm_curve = 24'sd14048;
      7'd121:   rm_curve = 24'sd13737;
      7'd122:   rm_curve = 24'sd13136;
      7'd123:   rm_curve = 24'sd12416;
      7'd124:   rm_curve = 24'sd11597;
      7'd125:   rm_curve = 24'sd10672;
      7'd126:   rm_curve = 24'sd9633;
      7'd127:   rm_curve = 24'sd8476;
      default:  rm_curve = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // V at M equal to zero, index 16 * node + temperature
  // -------------------------------------------------------------------------
  function automatic logic signed [INTERCEPT_W-1:0] rm_intercept(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_intercept = 28'sd4790031;
      7'd1:     rm_intercept = 28'sd4806812;
      7'd2:     rm_intercept = 28'sd4823870;
      7'd3:     rm_intercept = 28'sd4841211;
      7'd4:     rm_intercept = 28'sd4858838;
      7'd5:     rm_intercept = 28'sd4876756;
      7'd6:     rm_intercept = 28'sd4894554;
      7'd7:     rm_intercept = 28'sd4911212;
      7'd8:     rm_intercept = 28'sd4928141;
      7'd9:     rm_intercept = 28'sd4945347;
      7'd10:    rm_intercept = 28'sd4963077;
      7'd11:    rm_intercept = 28'sd4981126;
      7'd12:    rm_intercept = 28'sd4999471;
      7'd13:    rm_intercept = 28'sd5018117;
      7'd14:    rm_intercept = 28'sd5037068;
      7'd15:    rm_intercept = 28'sd5056329;
      7'd16:    rm_intercept = 28'sd4727764;
      7'd17:    rm_intercept = 28'sd4740956;
      7'd18:    rm_intercept = 28'sd4754393;
      7'd19:    rm_intercept = 28'sd4768078;
      7'd20:    rm_intercept = 28'sd4782015;
      7'd21:    rm_intercept = 28'sd4796210;
      7'd22:    rm_intercept = 28'sd4810406;
      7'd23:    rm_intercept = 28'sd4823755;
      7'd24:    rm_intercept = 28'sd4837353;
      7'd25:    rm_intercept = 28'sd4851205;
      7'd26:    rm_intercept = 28'sd4865061;
      7'd27:    rm_intercept = 28'sd4879148;
      7'd28:    rm_intercept = 28'sd4893497;
      7'd29:    rm_intercept = 28'sd4908114;
      7'd30:    rm_intercept = 28'sd4923004;
      7'd31:    rm_intercept = 28'sd4938172;
      7'd32:    rm_intercept = 28'sd4659299;
      7'd33:    rm_intercept = 28'sd4669874;
      7'd34:    rm_intercept = 28'sd4680665;
      7'd35:    rm_intercept = 28'sd4691679;
      7'd36:    rm_intercept = 28'sd4702919;
      7'd37:    rm_intercept = 28'sd4714392;
      7'd38:    rm_intercept = 28'sd4726015;
      7'd39:    rm_intercept = 28'sd4737085;
      7'd40:    rm_intercept = 28'sd4748382;
      7'd41:    rm_intercept = 28'sd4759912;
      7'd42:    rm_intercept = 28'sd4770692;
      7'd43:    rm_intercept = 28'sd4781588;
      7'd44:    rm_intercept = 28'sd4792713;
      7'd45:    rm_intercept = 28'sd4804072;
      7'd46:    rm_intercept = 28'sd4815671;
      7'd47:    rm_intercept = 28'sd4827513;
      7'd48:    rm_intercept = 28'sd4564158;
      7'd49:    rm_intercept = 28'sd4580062;
      7'd50:    rm_intercept = 28'sd4596314;
      7'd51:    rm_intercept = 28'sd4612917;
      7'd52:    rm_intercept = 28'sd4629874;
      7'd53:    rm_intercept = 28'sd4647191;
      7'd54:    rm_intercept = 28'sd4664661;
      7'd55:    rm_intercept = 28'sd4681311;
      7'd56:    rm_intercept = 28'sd4698282;
      7'd57:    rm_intercept = 28'sd4715580;
      7'd58:    rm_intercept = 28'sd4732360;
      7'd59:    rm_intercept = 28'sd4749356;
      7'd60:    rm_intercept = 28'sd4766664;
      7'd61:    rm_intercept = 28'sd4784287;
      7'd62:    rm_intercept = 28'sd4802227;
      7'd63:    rm_intercept = 28'sd4820488;
      7'd64:    rm_intercept = 28'sd4457908;
      7'd65:    rm_intercept = 28'sd4475636;
      7'd66:    rm_intercept = 28'sd4493798;
      7'd67:    rm_intercept = 28'sd4512393;
      7'd68:    rm_intercept = 28'sd4531422;
      7'd69:    rm_intercept = 28'sd4550887;
      7'd70:    rm_intercept = 28'sd4570663;
      7'd71:    rm_intercept = 28'sd4589716;
      7'd72:    rm_intercept = 28'sd4609158;
      7'd73:    rm_intercept = 28'sd4628989;
      7'd74:    rm_intercept = 28'sd4647742;
      7'd75:    rm_intercept = 28'sd4666671;
      7'd76:    rm_intercept = 28'sd4685940;
      7'd77:    rm_intercept = 28'sd4705547;
      7'd78:    rm_intercept = 28'sd4725493;
      7'd79:    rm_intercept = 28'sd4745780;
      7'd80:    rm_intercept = 28'sd4363115;
      7'd81:    rm_intercept = 28'sd4383328;
      7'd82:    rm_intercept = 28'sd4404012;
      7'd83:    rm_intercept = 28'sd4425163;
      7'd84:    rm_intercept = 28'sd4446780;
      7'd85:    rm_intercept = 28'sd4468862;
      7'd86:    rm_intercept = 28'sd4491130;
      7'd87:    rm_intercept = 28'sd4512302;
      7'd88:    rm_intercept = 28'sd4533865;
      7'd89:    rm_intercept = 28'sd4555818;
      7'd90:    rm_intercept = 28'sd4576985;
      7'd91:    rm_intercept = 28'sd4598368;
      7'd92:    rm_intercept = 28'sd4620096;
      7'd93:    rm_intercept = 28'sd4642170;
      7'd94:    rm_intercept = 28'sd4664591;
      7'd95:    rm_intercept = 28'sd4687359;
      7'd96:    rm_intercept = 28'sd4289777;
      7'd97:    rm_intercept = 28'sd4314733;
      7'd98:    rm_intercept = 28'sd4340236;
      7'd99:    rm_intercept = 28'sd4366273;
      7'd100:   rm_intercept = 28'sd4392835;
      7'd101:   rm_intercept = 28'sd4419913;
      7'd102:   rm_intercept = 28'sd4447342;
      7'd103:   rm_intercept = 28'sd4473776;
      7'd104:   rm_intercept = 28'sd4500586;
      7'd105:   rm_intercept = 28'sd4527774;
      7'd106:   rm_intercept = 28'sd4552859;
      7'd107:   rm_intercept = 28'sd4578003;
      7'd108:   rm_intercept = 28'sd4603479;
      7'd109:   rm_intercept = 28'sd4629284;
      7'd110:   rm_intercept = 28'sd4655419;
      7'd111:   rm_intercept = 28'sd4681880;
      7'd112:   rm_intercept = 28'sd4208939;
      7'd113:   rm_intercept = 28'sd4235398;
      7'd114:   rm_intercept = 28'sd4262601;
      7'd115:   rm_intercept = 28'sd4290517;
      7'd116:   rm_intercept = 28'sd4319115;
      7'd117:   rm_intercept = 28'sd4348371;
      7'd118:   rm_intercept = 28'sd4377755;
      7'd119:   rm_intercept = 28'sd4405519;
      7'd120:   rm_intercept = 28'sd4433597;
      7'd121:   rm_intercept = 28'sd4461990;
      7'd122:   rm_intercept = 28'sd4490020;
      7'd123:   rm_intercept = 28'sd4518304;
      7'd124:   rm_intercept = 28'sd4546918;
      7'd125:   rm_intercept = 28'sd4575862;
      7'd126:   rm_intercept = 28'sd4605137;
      7'd127:   rm_intercept = 28'sd4634741;
      default:  rm_intercept = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // R1 line at 1.20 V, index 16 * node + temperature
  // -------------------------------------------------------------------------
  function automatic logic [RATIO_REF_W-1:0] rm_r1_ref(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_r1_ref = 20'd111246;
      7'd1:     rm_r1_ref = 20'd114706;
      7'd2:     rm_r1_ref = 20'd118166;
      7'd3:     rm_r1_ref = 20'd121626;
      7'd4:     rm_r1_ref = 20'd125087;
      7'd5:     rm_r1_ref = 20'd128547;
      7'd6:     rm_r1_ref = 20'd132042;
      7'd7:     rm_r1_ref = 20'd135644;
      7'd8:     rm_r1_ref = 20'd139247;
      7'd9:     rm_r1_ref = 20'd142849;
      7'd10:    rm_r1_ref = 20'd146416;
      7'd11:    rm_r1_ref = 20'd149978;
      7'd12:    rm_r1_ref = 20'd153541;
      7'd13:    rm_r1_ref = 20'd157104;
      7'd14:    rm_r1_ref = 20'd160667;
      7'd15:    rm_r1_ref = 20'd164230;
      7'd16:    rm_r1_ref = 20'd106759;
      7'd17:    rm_r1_ref = 20'd110103;
      7'd18:    rm_r1_ref = 20'd113447;
      7'd19:    rm_r1_ref = 20'd116791;
      7'd20:    rm_r1_ref = 20'd120134;
      7'd21:    rm_r1_ref = 20'd123478;
      7'd22:    rm_r1_ref = 20'd126846;
      7'd23:    rm_r1_ref = 20'd130315;
      7'd24:    rm_r1_ref = 20'd133783;
      7'd25:    rm_r1_ref = 20'd137252;
      7'd26:    rm_r1_ref = 20'd140733;
      7'd27:    rm_r1_ref = 20'd144216;
      7'd28:    rm_r1_ref = 20'd147699;
      7'd29:    rm_r1_ref = 20'd151182;
      7'd30:    rm_r1_ref = 20'd154665;
      7'd31:    rm_r1_ref = 20'd158148;
      7'd32:    rm_r1_ref = 20'd104006;
      7'd33:    rm_r1_ref = 20'd107278;
      7'd34:    rm_r1_ref = 20'd110550;
      7'd35:    rm_r1_ref = 20'd113821;
      7'd36:    rm_r1_ref = 20'd117093;
      7'd37:    rm_r1_ref = 20'd120365;
      7'd38:    rm_r1_ref = 20'd123646;
      7'd39:    rm_r1_ref = 20'd127017;
      7'd40:    rm_r1_ref = 20'd130387;
      7'd41:    rm_r1_ref = 20'd133757;
      7'd42:    rm_r1_ref = 20'd137199;
      7'd43:    rm_r1_ref = 20'd140649;
      7'd44:    rm_r1_ref = 20'd144098;
      7'd45:    rm_r1_ref = 20'd147548;
      7'd46:    rm_r1_ref = 20'd150998;
      7'd47:    rm_r1_ref = 20'd154447;
      7'd48:    rm_r1_ref = 20'd112079;
      7'd49:    rm_r1_ref = 20'd115577;
      7'd50:    rm_r1_ref = 20'd119076;
      7'd51:    rm_r1_ref = 20'd122574;
      7'd52:    rm_r1_ref = 20'd126072;
      7'd53:    rm_r1_ref = 20'd129571;
      7'd54:    rm_r1_ref = 20'd133085;
      7'd55:    rm_r1_ref = 20'd136688;
      7'd56:    rm_r1_ref = 20'd140291;
      7'd57:    rm_r1_ref = 20'd143894;
      7'd58:    rm_r1_ref = 20'd147539;
      7'd59:    rm_r1_ref = 20'd151188;
      7'd60:    rm_r1_ref = 20'd154837;
      7'd61:    rm_r1_ref = 20'd158486;
      7'd62:    rm_r1_ref = 20'd162135;
      7'd63:    rm_r1_ref = 20'd165784;
      7'd64:    rm_r1_ref = 20'd115889;
      7'd65:    rm_r1_ref = 20'd119516;
      7'd66:    rm_r1_ref = 20'd123143;
      7'd67:    rm_r1_ref = 20'd126769;
      7'd68:    rm_r1_ref = 20'd130396;
      7'd69:    rm_r1_ref = 20'd134023;
      7'd70:    rm_r1_ref = 20'd137659;
      7'd71:    rm_r1_ref = 20'd141375;
      7'd72:    rm_r1_ref = 20'd145092;
      7'd73:    rm_r1_ref = 20'd148809;
      7'd74:    rm_r1_ref = 20'd152582;
      7'd75:    rm_r1_ref = 20'd156360;
      7'd76:    rm_r1_ref = 20'd160139;
      7'd77:    rm_r1_ref = 20'd163918;
      7'd78:    rm_r1_ref = 20'd167697;
      7'd79:    rm_r1_ref = 20'd171475;
      7'd80:    rm_r1_ref = 20'd121556;
      7'd81:    rm_r1_ref = 20'd125316;
      7'd82:    rm_r1_ref = 20'd129076;
      7'd83:    rm_r1_ref = 20'd132837;
      7'd84:    rm_r1_ref = 20'd136597;
      7'd85:    rm_r1_ref = 20'd140357;
      7'd86:    rm_r1_ref = 20'd144130;
      7'd87:    rm_r1_ref = 20'd147981;
      7'd88:    rm_r1_ref = 20'd151831;
      7'd89:    rm_r1_ref = 20'd155682;
      7'd90:    rm_r1_ref = 20'd159568;
      7'd91:    rm_r1_ref = 20'd163458;
      7'd92:    rm_r1_ref = 20'd167348;
      7'd93:    rm_r1_ref = 20'd171237;
      7'd94:    rm_r1_ref = 20'd175127;
      7'd95:    rm_r1_ref = 20'd179017;
      7'd96:    rm_r1_ref = 20'd129998;
      7'd97:    rm_r1_ref = 20'd133945;
      7'd98:    rm_r1_ref = 20'd137892;
      7'd99:    rm_r1_ref = 20'd141839;
      7'd100:   rm_r1_ref = 20'd145786;
      7'd101:   rm_r1_ref = 20'd149732;
      7'd102:   rm_r1_ref = 20'd153687;
      7'd103:   rm_r1_ref = 20'd157713;
      7'd104:   rm_r1_ref = 20'd161739;
      7'd105:   rm_r1_ref = 20'd165765;
      7'd106:   rm_r1_ref = 20'd169825;
      7'd107:   rm_r1_ref = 20'd173888;
      7'd108:   rm_r1_ref = 20'd177951;
      7'd109:   rm_r1_ref = 20'd182014;
      7'd110:   rm_r1_ref = 20'd186078;
      7'd111:   rm_r1_ref = 20'd190141;
      7'd112:   rm_r1_ref = 20'd135276;
      7'd113:   rm_r1_ref = 20'd139342;
      7'd114:   rm_r1_ref = 20'd143409;
      7'd115:   rm_r1_ref = 20'd147476;
      7'd116:   rm_r1_ref = 20'd151542;
      7'd117:   rm_r1_ref = 20'd155609;
      7'd118:   rm_r1_ref = 20'd159693;
      7'd119:   rm_r1_ref = 20'd163847;
      7'd120:   rm_r1_ref = 20'd168000;
      7'd121:   rm_r1_ref = 20'd172154;
      7'd122:   rm_r1_ref = 20'd176303;
      7'd123:   rm_r1_ref = 20'd180453;
      7'd124:   rm_r1_ref = 20'd184602;
      7'd125:   rm_r1_ref = 20'd188751;
      7'd126:   rm_r1_ref = 20'd192900;
      7'd127:   rm_r1_ref = 20'd197050;
      default:  rm_r1_ref = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // R1 line slope per volt, index 16 * node + temperature
  // -------------------------------------------------------------------------
  function automatic logic signed [R1_SLOPE_W-1:0] rm_r1_per_volt(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_r1_per_volt = -24'sd161282;
      7'd1:     rm_r1_per_volt = -24'sd174153;
      7'd2:     rm_r1_per_volt = -24'sd187025;
      7'd3:     rm_r1_per_volt = -24'sd199896;
      7'd4:     rm_r1_per_volt = -24'sd212768;
      7'd5:     rm_r1_per_volt = -24'sd225639;
      7'd6:     rm_r1_per_volt = -24'sd238477;
      7'd7:     rm_r1_per_volt = -24'sd251493;
      7'd8:     rm_r1_per_volt = -24'sd264508;
      7'd9:     rm_r1_per_volt = -24'sd277524;
      7'd10:    rm_r1_per_volt = -24'sd290159;
      7'd11:    rm_r1_per_volt = -24'sd302752;
      7'd12:    rm_r1_per_volt = -24'sd315345;
      7'd13:    rm_r1_per_volt = -24'sd327938;
      7'd14:    rm_r1_per_volt = -24'sd340531;
      7'd15:    rm_r1_per_volt = -24'sd353124;
      7'd16:    rm_r1_per_volt = -24'sd94429;
      7'd17:    rm_r1_per_volt = -24'sd104778;
      7'd18:    rm_r1_per_volt = -24'sd115127;
      7'd19:    rm_r1_per_volt = -24'sd125476;
      7'd20:    rm_r1_per_volt = -24'sd135825;
      7'd21:    rm_r1_per_volt = -24'sd146173;
      7'd22:    rm_r1_per_volt = -24'sd156480;
      7'd23:    rm_r1_per_volt = -24'sd166715;
      7'd24:    rm_r1_per_volt = -24'sd176951;
      7'd25:    rm_r1_per_volt = -24'sd187186;
      7'd26:    rm_r1_per_volt = -24'sd197388;
      7'd27:    rm_r1_per_volt = -24'sd207585;
      7'd28:    rm_r1_per_volt = -24'sd217782;
      7'd29:    rm_r1_per_volt = -24'sd227979;
      7'd30:    rm_r1_per_volt = -24'sd238176;
      7'd31:    rm_r1_per_volt = -24'sd248374;
      7'd32:    rm_r1_per_volt = -24'sd48179;
      7'd33:    rm_r1_per_volt = -24'sd56980;
      7'd34:    rm_r1_per_volt = -24'sd65781;
      7'd35:    rm_r1_per_volt = -24'sd74582;
      7'd36:    rm_r1_per_volt = -24'sd83383;
      7'd37:    rm_r1_per_volt = -24'sd92184;
      7'd38:    rm_r1_per_volt = -24'sd100969;
      7'd39:    rm_r1_per_volt = -24'sd109603;
      7'd40:    rm_r1_per_volt = -24'sd118237;
      7'd41:    rm_r1_per_volt = -24'sd126871;
      7'd42:    rm_r1_per_volt = -24'sd135929;
      7'd43:    rm_r1_per_volt = -24'sd145033;
      7'd44:    rm_r1_per_volt = -24'sd154137;
      7'd45:    rm_r1_per_volt = -24'sd163241;
      7'd46:    rm_r1_per_volt = -24'sd172346;
      7'd47:    rm_r1_per_volt = -24'sd181450;
      7'd48:    rm_r1_per_volt = -24'sd94268;
      7'd49:    rm_r1_per_volt = -24'sd107794;
      7'd50:    rm_r1_per_volt = -24'sd121320;
      7'd51:    rm_r1_per_volt = -24'sd134846;
      7'd52:    rm_r1_per_volt = -24'sd148372;
      7'd53:    rm_r1_per_volt = -24'sd161898;
      7'd54:    rm_r1_per_volt = -24'sd175536;
      7'd55:    rm_r1_per_volt = -24'sd189721;
      7'd56:    rm_r1_per_volt = -24'sd203906;
      7'd57:    rm_r1_per_volt = -24'sd218091;
      7'd58:    rm_r1_per_volt = -24'sd233074;
      7'd59:    rm_r1_per_volt = -24'sd248146;
      7'd60:    rm_r1_per_volt = -24'sd263219;
      7'd61:    rm_r1_per_volt = -24'sd278291;
      7'd62:    rm_r1_per_volt = -24'sd293363;
      7'd63:    rm_r1_per_volt = -24'sd308435;
      7'd64:    rm_r1_per_volt = -24'sd107069;
      7'd65:    rm_r1_per_volt = -24'sd122641;
      7'd66:    rm_r1_per_volt = -24'sd138213;
      7'd67:    rm_r1_per_volt = -24'sd153785;
      7'd68:    rm_r1_per_volt = -24'sd169357;
      7'd69:    rm_r1_per_volt = -24'sd184929;
      7'd70:    rm_r1_per_volt = -24'sd200563;
      7'd71:    rm_r1_per_volt = -24'sd216748;
      7'd72:    rm_r1_per_volt = -24'sd232934;
      7'd73:    rm_r1_per_volt = -24'sd249119;
      7'd74:    rm_r1_per_volt = -24'sd267139;
      7'd75:    rm_r1_per_volt = -24'sd285362;
      7'd76:    rm_r1_per_volt = -24'sd303585;
      7'd77:    rm_r1_per_volt = -24'sd321808;
      7'd78:    rm_r1_per_volt = -24'sd340031;
      7'd79:    rm_r1_per_volt = -24'sd358254;
      7'd80:    rm_r1_per_volt = -24'sd150282;
      7'd81:    rm_r1_per_volt = -24'sd169319;
      7'd82:    rm_r1_per_volt = -24'sd188356;
      7'd83:    rm_r1_per_volt = -24'sd207394;
      7'd84:    rm_r1_per_volt = -24'sd226431;
      7'd85:    rm_r1_per_volt = -24'sd245468;
      7'd86:    rm_r1_per_volt = -24'sd264649;
      7'd87:    rm_r1_per_volt = -24'sd284672;
      7'd88:    rm_r1_per_volt = -24'sd304694;
      7'd89:    rm_r1_per_volt = -24'sd324717;
      7'd90:    rm_r1_per_volt = -24'sd345982;
      7'd91:    rm_r1_per_volt = -24'sd367385;
      7'd92:    rm_r1_per_volt = -24'sd388788;
      7'd93:    rm_r1_per_volt = -24'sd410191;
      7'd94:    rm_r1_per_volt = -24'sd431593;
      7'd95:    rm_r1_per_volt = -24'sd452996;
      7'd96:    rm_r1_per_volt = -24'sd194755;
      7'd97:    rm_r1_per_volt = -24'sd217798;
      7'd98:    rm_r1_per_volt = -24'sd240841;
      7'd99:    rm_r1_per_volt = -24'sd263884;
      7'd100:   rm_r1_per_volt = -24'sd286928;
      7'd101:   rm_r1_per_volt = -24'sd309971;
      7'd102:   rm_r1_per_volt = -24'sd333109;
      7'd103:   rm_r1_per_volt = -24'sd357098;
      7'd104:   rm_r1_per_volt = -24'sd381087;
      7'd105:   rm_r1_per_volt = -24'sd405075;
      7'd106:   rm_r1_per_volt = -24'sd430763;
      7'd107:   rm_r1_per_volt = -24'sd456639;
      7'd108:   rm_r1_per_volt = -24'sd482515;
      7'd109:   rm_r1_per_volt = -24'sd508392;
      7'd110:   rm_r1_per_volt = -24'sd534268;
      7'd111:   rm_r1_per_volt = -24'sd560144;
      7'd112:   rm_r1_per_volt = -24'sd217336;
      7'd113:   rm_r1_per_volt = -24'sd242901;
      7'd114:   rm_r1_per_volt = -24'sd268466;
      7'd115:   rm_r1_per_volt = -24'sd294031;
      7'd116:   rm_r1_per_volt = -24'sd319596;
      7'd117:   rm_r1_per_volt = -24'sd345162;
      7'd118:   rm_r1_per_volt = -24'sd371025;
      7'd119:   rm_r1_per_volt = -24'sd398093;
      7'd120:   rm_r1_per_volt = -24'sd425162;
      7'd121:   rm_r1_per_volt = -24'sd452230;
      7'd122:   rm_r1_per_volt = -24'sd479457;
      7'd123:   rm_r1_per_volt = -24'sd506702;
      7'd124:   rm_r1_per_volt = -24'sd533947;
      7'd125:   rm_r1_per_volt = -24'sd561192;
      7'd126:   rm_r1_per_volt = -24'sd588437;
      7'd127:   rm_r1_per_volt = -24'sd615682;
      default:  rm_r1_per_volt = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // R2 at 1.20 V, index 16 * node + temperature
  // -------------------------------------------------------------------------
  function automatic logic [RATIO_REF_W-1:0] rm_r2_ref(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_r2_ref = 20'd125465;
      7'd1:     rm_r2_ref = 20'd127860;
      7'd2:     rm_r2_ref = 20'd130256;
      7'd3:     rm_r2_ref = 20'd132651;
      7'd4:     rm_r2_ref = 20'd135047;
      7'd5:     rm_r2_ref = 20'd137442;
      7'd6:     rm_r2_ref = 20'd139895;
      7'd7:     rm_r2_ref = 20'd142533;
      7'd8:     rm_r2_ref = 20'd145171;
      7'd9:     rm_r2_ref = 20'd147809;
      7'd10:    rm_r2_ref = 20'd150396;
      7'd11:    rm_r2_ref = 20'd152977;
      7'd12:    rm_r2_ref = 20'd155558;
      7'd13:    rm_r2_ref = 20'd158139;
      7'd14:    rm_r2_ref = 20'd160720;
      7'd15:    rm_r2_ref = 20'd163301;
      7'd16:    rm_r2_ref = 20'd124406;
      7'd17:    rm_r2_ref = 20'd126860;
      7'd18:    rm_r2_ref = 20'd129315;
      7'd19:    rm_r2_ref = 20'd131769;
      7'd20:    rm_r2_ref = 20'd134223;
      7'd21:    rm_r2_ref = 20'd136678;
      7'd22:    rm_r2_ref = 20'd139170;
      7'd23:    rm_r2_ref = 20'd141822;
      7'd24:    rm_r2_ref = 20'd144474;
      7'd25:    rm_r2_ref = 20'd147126;
      7'd26:    rm_r2_ref = 20'd149805;
      7'd27:    rm_r2_ref = 20'd152486;
      7'd28:    rm_r2_ref = 20'd155168;
      7'd29:    rm_r2_ref = 20'd157849;
      7'd30:    rm_r2_ref = 20'd160531;
      7'd31:    rm_r2_ref = 20'd163212;
      7'd32:    rm_r2_ref = 20'd125459;
      7'd33:    rm_r2_ref = 20'd127945;
      7'd34:    rm_r2_ref = 20'd130431;
      7'd35:    rm_r2_ref = 20'd132917;
      7'd36:    rm_r2_ref = 20'd135403;
      7'd37:    rm_r2_ref = 20'd137890;
      7'd38:    rm_r2_ref = 20'd140390;
      7'd39:    rm_r2_ref = 20'd143022;
      7'd40:    rm_r2_ref = 20'd145653;
      7'd41:    rm_r2_ref = 20'd148284;
      7'd42:    rm_r2_ref = 20'd151043;
      7'd43:    rm_r2_ref = 20'd153815;
      7'd44:    rm_r2_ref = 20'd156588;
      7'd45:    rm_r2_ref = 20'd159360;
      7'd46:    rm_r2_ref = 20'd162133;
      7'd47:    rm_r2_ref = 20'd164905;
      7'd48:    rm_r2_ref = 20'd139587;
      7'd49:    rm_r2_ref = 20'd141921;
      7'd50:    rm_r2_ref = 20'd144255;
      7'd51:    rm_r2_ref = 20'd146589;
      7'd52:    rm_r2_ref = 20'd148923;
      7'd53:    rm_r2_ref = 20'd151257;
      7'd54:    rm_r2_ref = 20'd153620;
      7'd55:    rm_r2_ref = 20'd156147;
      7'd56:    rm_r2_ref = 20'd158674;
      7'd57:    rm_r2_ref = 20'd161201;
      7'd58:    rm_r2_ref = 20'd163819;
      7'd59:    rm_r2_ref = 20'd166448;
      7'd60:    rm_r2_ref = 20'd169077;
      7'd61:    rm_r2_ref = 20'd171706;
      7'd62:    rm_r2_ref = 20'd174335;
      7'd63:    rm_r2_ref = 20'd176963;
      7'd64:    rm_r2_ref = 20'd150064;
      7'd65:    rm_r2_ref = 20'd152339;
      7'd66:    rm_r2_ref = 20'd154614;
      7'd67:    rm_r2_ref = 20'd156888;
      7'd68:    rm_r2_ref = 20'd159163;
      7'd69:    rm_r2_ref = 20'd161438;
      7'd70:    rm_r2_ref = 20'd163729;
      7'd71:    rm_r2_ref = 20'd166168;
      7'd72:    rm_r2_ref = 20'd168608;
      7'd73:    rm_r2_ref = 20'd171047;
      7'd74:    rm_r2_ref = 20'd173648;
      7'd75:    rm_r2_ref = 20'd176267;
      7'd76:    rm_r2_ref = 20'd178885;
      7'd77:    rm_r2_ref = 20'd181504;
      7'd78:    rm_r2_ref = 20'd184123;
      7'd79:    rm_r2_ref = 20'd186742;
      7'd80:    rm_r2_ref = 20'd162049;
      7'd81:    rm_r2_ref = 20'd164251;
      7'd82:    rm_r2_ref = 20'd166454;
      7'd83:    rm_r2_ref = 20'd168656;
      7'd84:    rm_r2_ref = 20'd170859;
      7'd85:    rm_r2_ref = 20'd173061;
      7'd86:    rm_r2_ref = 20'd175295;
      7'd87:    rm_r2_ref = 20'd177709;
      7'd88:    rm_r2_ref = 20'd180124;
      7'd89:    rm_r2_ref = 20'd182538;
      7'd90:    rm_r2_ref = 20'd185068;
      7'd91:    rm_r2_ref = 20'd187611;
      7'd92:    rm_r2_ref = 20'd190154;
      7'd93:    rm_r2_ref = 20'd192696;
      7'd94:    rm_r2_ref = 20'd195239;
      7'd95:    rm_r2_ref = 20'd197782;
      7'd96:    rm_r2_ref = 20'd175569;
      7'd97:    rm_r2_ref = 20'd177656;
      7'd98:    rm_r2_ref = 20'd179743;
      7'd99:    rm_r2_ref = 20'd181829;
      7'd100:   rm_r2_ref = 20'd183916;
      7'd101:   rm_r2_ref = 20'd186002;
      7'd102:   rm_r2_ref = 20'd188107;
      7'd103:   rm_r2_ref = 20'd190378;
      7'd104:   rm_r2_ref = 20'd192648;
      7'd105:   rm_r2_ref = 20'd194918;
      7'd106:   rm_r2_ref = 20'd197385;
      7'd107:   rm_r2_ref = 20'd199874;
      7'd108:   rm_r2_ref = 20'd202362;
      7'd109:   rm_r2_ref = 20'd204851;
      7'd110:   rm_r2_ref = 20'd207340;
      7'd111:   rm_r2_ref = 20'd209828;
      7'd112:   rm_r2_ref = 20'd186726;
      7'd113:   rm_r2_ref = 20'd188731;
      7'd114:   rm_r2_ref = 20'd190736;
      7'd115:   rm_r2_ref = 20'd192741;
      7'd116:   rm_r2_ref = 20'd194746;
      7'd117:   rm_r2_ref = 20'd196751;
      7'd118:   rm_r2_ref = 20'd198817;
      7'd119:   rm_r2_ref = 20'd201126;
      7'd120:   rm_r2_ref = 20'd203435;
      7'd121:   rm_r2_ref = 20'd205743;
      7'd122:   rm_r2_ref = 20'd208089;
      7'd123:   rm_r2_ref = 20'd210438;
      7'd124:   rm_r2_ref = 20'd212787;
      7'd125:   rm_r2_ref = 20'd215136;
      7'd126:   rm_r2_ref = 20'd217486;
      7'd127:   rm_r2_ref = 20'd219835;
      default:  rm_r2_ref = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // Slope of R2 against R1 to the next bin, index 16 * node + temperature
  // -------------------------------------------------------------------------
  function automatic logic signed [R2_SLOPE_W-1:0] rm_r2_per_r1(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_r2_per_r1 = 24'sd45364;
      7'd1:     rm_r2_per_r1 = 24'sd45383;
      7'd2:     rm_r2_per_r1 = 24'sd45364;
      7'd3:     rm_r2_per_r1 = 24'sd45370;
      7'd4:     rm_r2_per_r1 = 24'sd45364;
      7'd5:     rm_r2_per_r1 = 24'sd45997;
      7'd6:     rm_r2_per_r1 = 24'sd47997;
      7'd7:     rm_r2_per_r1 = 24'sd47983;
      7'd8:     rm_r2_per_r1 = 24'sd47997;
      7'd9:     rm_r2_per_r1 = 24'sd47531;
      7'd10:    rm_r2_per_r1 = 24'sd47487;
      7'd11:    rm_r2_per_r1 = 24'sd47474;
      7'd12:    rm_r2_per_r1 = 24'sd47474;
      7'd13:    rm_r2_per_r1 = 24'sd47474;
      7'd14:    rm_r2_per_r1 = 24'sd47474;
      7'd15:    rm_r2_per_r1 = 24'sd47474;
      7'd16:    rm_r2_per_r1 = 24'sd48094;
      7'd17:    rm_r2_per_r1 = 24'sd48113;
      7'd18:    rm_r2_per_r1 = 24'sd48094;
      7'd19:    rm_r2_per_r1 = 24'sd48108;
      7'd20:    rm_r2_per_r1 = 24'sd48113;
      7'd21:    rm_r2_per_r1 = 24'sd48490;
      7'd22:    rm_r2_per_r1 = 24'sd50101;
      7'd23:    rm_r2_per_r1 = 24'sd50116;
      7'd24:    rm_r2_per_r1 = 24'sd50101;
      7'd25:    rm_r2_per_r1 = 24'sd50437;
      7'd26:    rm_r2_per_r1 = 24'sd50446;
      7'd27:    rm_r2_per_r1 = 24'sd50464;
      7'd28:    rm_r2_per_r1 = 24'sd50446;
      7'd29:    rm_r2_per_r1 = 24'sd50464;
      7'd30:    rm_r2_per_r1 = 24'sd50446;
      7'd31:    rm_r2_per_r1 = 24'sd50446;
      7'd32:    rm_r2_per_r1 = 24'sd49793;
      7'd33:    rm_r2_per_r1 = 24'sd49793;
      7'd34:    rm_r2_per_r1 = 24'sd49808;
      7'd35:    rm_r2_per_r1 = 24'sd49793;
      7'd36:    rm_r2_per_r1 = 24'sd49813;
      7'd37:    rm_r2_per_r1 = 24'sd49936;
      7'd38:    rm_r2_per_r1 = 24'sd51169;
      7'd39:    rm_r2_per_r1 = 24'sd51165;
      7'd40:    rm_r2_per_r1 = 24'sd51165;
      7'd41:    rm_r2_per_r1 = 24'sd52532;
      7'd42:    rm_r2_per_r1 = 24'sd52657;
      7'd43:    rm_r2_per_r1 = 24'sd52691;
      7'd44:    rm_r2_per_r1 = 24'sd52657;
      7'd45:    rm_r2_per_r1 = 24'sd52676;
      7'd46:    rm_r2_per_r1 = 24'sd52672;
      7'd47:    rm_r2_per_r1 = 24'sd52672;
      7'd48:    rm_r2_per_r1 = 24'sd43728;
      7'd49:    rm_r2_per_r1 = 24'sd43716;
      7'd50:    rm_r2_per_r1 = 24'sd43728;
      7'd51:    rm_r2_per_r1 = 24'sd43728;
      7'd52:    rm_r2_per_r1 = 24'sd43716;
      7'd53:    rm_r2_per_r1 = 24'sd44070;
      7'd54:    rm_r2_per_r1 = 24'sd45964;
      7'd55:    rm_r2_per_r1 = 24'sd45964;
      7'd56:    rm_r2_per_r1 = 24'sd45964;
      7'd57:    rm_r2_per_r1 = 24'sd47071;
      7'd58:    rm_r2_per_r1 = 24'sd47217;
      7'd59:    rm_r2_per_r1 = 24'sd47217;
      7'd60:    rm_r2_per_r1 = 24'sd47217;
      7'd61:    rm_r2_per_r1 = 24'sd47217;
      7'd62:    rm_r2_per_r1 = 24'sd47199;
      7'd63:    rm_r2_per_r1 = 24'sd47199;
      7'd64:    rm_r2_per_r1 = 24'sd41107;
      7'd65:    rm_r2_per_r1 = 24'sd41107;
      7'd66:    rm_r2_per_r1 = 24'sd41100;
      7'd67:    rm_r2_per_r1 = 24'sd41107;
      7'd68:    rm_r2_per_r1 = 24'sd41107;
      7'd69:    rm_r2_per_r1 = 24'sd41293;
      7'd70:    rm_r2_per_r1 = 24'sd43015;
      7'd71:    rm_r2_per_r1 = 24'sd43021;
      7'd72:    rm_r2_per_r1 = 24'sd43003;
      7'd73:    rm_r2_per_r1 = 24'sd45179;
      7'd74:    rm_r2_per_r1 = 24'sd45431;
      7'd75:    rm_r2_per_r1 = 24'sd45402;
      7'd76:    rm_r2_per_r1 = 24'sd45419;
      7'd77:    rm_r2_per_r1 = 24'sd45419;
      7'd78:    rm_r2_per_r1 = 24'sd45431;
      7'd79:    rm_r2_per_r1 = 24'sd45431;
      7'd80:    rm_r2_per_r1 = 24'sd38380;
      7'd81:    rm_r2_per_r1 = 24'sd38398;
      7'd82:    rm_r2_per_r1 = 24'sd38370;
      7'd83:    rm_r2_per_r1 = 24'sd38398;
      7'd84:    rm_r2_per_r1 = 24'sd38380;
      7'd85:    rm_r2_per_r1 = 24'sd38804;
      7'd86:    rm_r2_per_r1 = 24'sd41081;
      7'd87:    rm_r2_per_r1 = 24'sd41109;
      7'd88:    rm_r2_per_r1 = 24'sd41081;
      7'd89:    rm_r2_per_r1 = 24'sd42668;
      7'd90:    rm_r2_per_r1 = 24'sd42843;
      7'd91:    rm_r2_per_r1 = 24'sd42843;
      7'd92:    rm_r2_per_r1 = 24'sd42837;
      7'd93:    rm_r2_per_r1 = 24'sd42843;
      7'd94:    rm_r2_per_r1 = 24'sd42843;
      7'd95:    rm_r2_per_r1 = 24'sd42843;
      7'd96:    rm_r2_per_r1 = 24'sd34653;
      7'd97:    rm_r2_per_r1 = 24'sd34653;
      7'd98:    rm_r2_per_r1 = 24'sd34636;
      7'd99:    rm_r2_per_r1 = 24'sd34653;
      7'd100:   rm_r2_per_r1 = 24'sd34645;
      7'd101:   rm_r2_per_r1 = 24'sd34881;
      7'd102:   rm_r2_per_r1 = 24'sd36968;
      7'd103:   rm_r2_per_r1 = 24'sd36951;
      7'd104:   rm_r2_per_r1 = 24'sd36951;
      7'd105:   rm_r2_per_r1 = 24'sd39822;
      7'd106:   rm_r2_per_r1 = 24'sd40147;
      7'd107:   rm_r2_per_r1 = 24'sd40131;
      7'd108:   rm_r2_per_r1 = 24'sd40147;
      7'd109:   rm_r2_per_r1 = 24'sd40138;
      7'd110:   rm_r2_per_r1 = 24'sd40131;
      7'd111:   rm_r2_per_r1 = 24'sd40131;
      7'd112:   rm_r2_per_r1 = 24'sd32317;
      7'd113:   rm_r2_per_r1 = 24'sd32309;
      7'd114:   rm_r2_per_r1 = 24'sd32309;
      7'd115:   rm_r2_per_r1 = 24'sd32317;
      7'd116:   rm_r2_per_r1 = 24'sd32309;
      7'd117:   rm_r2_per_r1 = 24'sd33153;
      7'd118:   rm_r2_per_r1 = 24'sd36428;
      7'd119:   rm_r2_per_r1 = 24'sd36437;
      7'd120:   rm_r2_per_r1 = 24'sd36412;
      7'd121:   rm_r2_per_r1 = 24'sd37057;
      7'd122:   rm_r2_per_r1 = 24'sd37095;
      7'd123:   rm_r2_per_r1 = 24'sd37104;
      7'd124:   rm_r2_per_r1 = 24'sd37104;
      7'd125:   rm_r2_per_r1 = 24'sd37120;
      7'd126:   rm_r2_per_r1 = 24'sd37095;
      7'd127:   rm_r2_per_r1 = 24'sd37095;
      default:  rm_r2_per_r1 = '0;
    endcase
  endfunction

endpackage
