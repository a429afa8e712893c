// ============================================================================
// rm_tables_pkg.sv    generated tables of the conversion controller
//
// Generated file, do not edit. Rebuild with `make -j3 population` and `make tables`,
// both with RING_NETLISTS=build/extracted when the tables are to follow the drawn rings.
// Command  python3 tables/rm_tables.py --out rtl/rm_tables_pkg.sv build/population/training_extracted.csv --members build/spread/tt build/spread/ss_cold build/spread/ff_hot
// Input    build/population/training_extracted.csv  sha256 6e4e94817a5f49b9
// Input    build/spread/tt/spec/model/tt_sample_1/ring_table.csv  sha256 6cef5e8951d6ca8b
// Input    build/spread/tt/spec/model/tt_sample_10/ring_table.csv  sha256 914376b410bcaf0b
// Input    build/spread/tt/spec/model/tt_sample_11/ring_table.csv  sha256 81b217e10d9bbef1
// Input    build/spread/tt/spec/model/tt_sample_12/ring_table.csv  sha256 4dee914134d15389
// Input    build/spread/tt/spec/model/tt_sample_13/ring_table.csv  sha256 60d7428e9e0ad835
// Input    build/spread/tt/spec/model/tt_sample_14/ring_table.csv  sha256 fb75dde266acd705
// Input    build/spread/tt/spec/model/tt_sample_15/ring_table.csv  sha256 c492d68f4894d0ff
// Input    build/spread/tt/spec/model/tt_sample_16/ring_table.csv  sha256 7ddeb2a5375e82a6
// Input    build/spread/tt/spec/model/tt_sample_2/ring_table.csv  sha256 7566d292ae732aea
// Input    build/spread/tt/spec/model/tt_sample_3/ring_table.csv  sha256 65c35920372a23d5
// Input    build/spread/tt/spec/model/tt_sample_4/ring_table.csv  sha256 fbd38c1905a36e16
// Input    build/spread/tt/spec/model/tt_sample_5/ring_table.csv  sha256 2828e1b13a5184ef
// Input    build/spread/tt/spec/model/tt_sample_6/ring_table.csv  sha256 14ffae88dbde8942
// Input    build/spread/tt/spec/model/tt_sample_7/ring_table.csv  sha256 30c4200ab58b8202
// Input    build/spread/tt/spec/model/tt_sample_8/ring_table.csv  sha256 20a6d86212b98dae
// Input    build/spread/tt/spec/model/tt_sample_9/ring_table.csv  sha256 f9bb9914c5f72e0d
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_1/ring_table.csv  sha256 b9ea6e4a01bf4b85
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_10/ring_table.csv  sha256 3bbec3e62c3d470e
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_11/ring_table.csv  sha256 2fc40660fa302dd9
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_12/ring_table.csv  sha256 ec49034c694187cc
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_13/ring_table.csv  sha256 c30c93deab09a899
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_14/ring_table.csv  sha256 491db6b258d8a42b
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_15/ring_table.csv  sha256 440c8894ad54002e
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_16/ring_table.csv  sha256 043914c66e09ac2a
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_2/ring_table.csv  sha256 31a1077b6b708cb2
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_3/ring_table.csv  sha256 b78fc686c0f9a2a8
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_4/ring_table.csv  sha256 802283cf4b8a824e
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_5/ring_table.csv  sha256 a210d47e1d62a796
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_6/ring_table.csv  sha256 d5ee0e9bb2922776
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_7/ring_table.csv  sha256 0cabefe603c3b325
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_8/ring_table.csv  sha256 d51557bbb2c13b7e
// Input    build/spread/ss_cold/spec/model/ss_cold_sample_9/ring_table.csv  sha256 a3200214f8e85170
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_1/ring_table.csv  sha256 2e9ce6d2cc234112
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_10/ring_table.csv  sha256 6f96be24045cd929
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_11/ring_table.csv  sha256 e415e022dc93ee47
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_12/ring_table.csv  sha256 7c9f8af8aa017182
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_13/ring_table.csv  sha256 0216473b4f8c436f
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_14/ring_table.csv  sha256 20444bdee1283137
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_15/ring_table.csv  sha256 01db86164eaf44b0
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_16/ring_table.csv  sha256 a2e5874c488b176a
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_2/ring_table.csv  sha256 f1865e6f96063d69
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_3/ring_table.csv  sha256 0ddfe2c64d890461
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_4/ring_table.csv  sha256 26b3af89258cdc13
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_5/ring_table.csv  sha256 8169a34ab3235ab9
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_6/ring_table.csv  sha256 11094e381971515c
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_7/ring_table.csv  sha256 f9cd1d877b59a70a
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_8/ring_table.csv  sha256 2f703a7d7b9ca9d6
// Input    build/spread/ff_hot/spec/model/ff_hot_sample_9/ring_table.csv  sha256 bfb41d03730e8260
// Node 0   coordinate -2
// Node 1   coordinate -1
// Node 2   coordinate +0, ss
// Node 3   coordinate +1
// Node 4   coordinate +2, tt
// Node 5   coordinate +3
// Node 6   coordinate +4, ff
// Node 7   coordinate +5
// Member ss_cold_sample_2 at coordinate -1.00 (-1.02 to -0.99)
// Member draw_4 at coordinate -0.88 (-1.41 to -0.16)
// Member ss_cold_sample_16 at coordinate -0.69 (-0.72 to -0.66)
// Member ss_cold_sample_13 at coordinate -0.54 (-0.59 to -0.51)
// Member ss_cold_sample_9 at coordinate -0.53 (-0.59 to -0.49)
// Member ss_cold_sample_1 at coordinate -0.45 (-0.48 to -0.43)
// Member ss_cold_sample_10 at coordinate -0.23 (-0.25 to -0.22)
// Member ss_cold_sample_4 at coordinate -0.14 (-0.17 to -0.11)
// Member ss_cold_sample_5 at coordinate -0.08 (-0.09 to -0.06)
// Member ss_cold_sample_15 at coordinate -0.03 (-0.08 to +0.01)
// Member ss_cold_sample_3 at coordinate -0.02 (-0.07 to +0.02)
// Member ss_cold_sample_7 at coordinate +0.00 (-0.03 to +0.02)
// Member ss_cold_sample_14 at coordinate +0.10 (+0.08 to +0.12)
// Member ss_cold_sample_12 at coordinate +0.12 (+0.08 to +0.17)
// Member ss_cold_sample_6 at coordinate +0.12 (+0.10 to +0.15)
// Member ss_cold_sample_11 at coordinate +0.18 (+0.15 to +0.21)
// Member ss_cold_sample_8 at coordinate +0.35 (+0.25 to +0.47)
// Member tt_res_bcs at coordinate +0.94 (+0.43 to +1.29)
// Member mid_ss at coordinate +1.02 (+0.97 to +1.07)
// Member draw_8 at coordinate +1.17 (+1.02 to +1.32)
// Member tt_sample_16 at coordinate +1.42 (+1.27 to +1.53)
// Member tt_sample_2 at coordinate +1.44 (+1.29 to +1.57)
// Member draw_5 at coordinate +1.71 (+1.57 to +1.84)
// Member draw_1 at coordinate +1.74 (+1.58 to +1.90)
// Member tt_sample_1 at coordinate +1.81 (+1.72 to +1.88)
// Member tt_sample_14 at coordinate +1.83 (+1.79 to +1.84)
// Member tt_sample_12 at coordinate +1.85 (+1.81 to +1.87)
// Member tt_sample_15 at coordinate +1.88 (+1.87 to +1.90)
// Member tt_sample_9 at coordinate +1.94 (+1.92 to +1.96)
// Member tt_sample_5 at coordinate +1.96 (+1.92 to +1.98)
// Member draw_7 at coordinate +1.97 (+1.93 to +2.01)
// Member tt_sample_3 at coordinate +1.98 (+1.92 to +2.00)
// Member tt_sample_11 at coordinate +2.04 (+2.00 to +2.05)
// Member tt_sample_7 at coordinate +2.11 (+2.08 to +2.13)
// Member draw_2 at coordinate +2.12 (+2.03 to +2.22)
// Member tt_sample_6 at coordinate +2.12 (+2.09 to +2.15)
// Member tt_sample_13 at coordinate +2.26 (+2.20 to +2.30)
// Member tt_sample_10 at coordinate +2.41 (+2.35 to +2.46)
// Member tt_sample_8 at coordinate +2.43 (+2.38 to +2.47)
// Member tt_sample_4 at coordinate +2.45 (+2.37 to +2.52)
// Member draw_9 at coordinate +2.48 (+2.43 to +2.54)
// Member tt_res_wcs at coordinate +2.67 (+2.53 to +2.85)
// Member draw_6 at coordinate +2.88 (+2.75 to +3.05)
// Member mid_ff at coordinate +2.92 (+2.85 to +3.00)
// Member draw_3 at coordinate +3.29 (+3.06 to +3.60)
// Member ff_hot_sample_16 at coordinate +3.48 (+3.29 to +3.63)
// Member ff_hot_sample_9 at coordinate +3.54 (+3.39 to +3.64)
// Member ff_hot_sample_2 at coordinate +3.59 (+3.45 to +3.69)
// Member ff_hot_sample_4 at coordinate +3.76 (+3.68 to +3.81)
// Member ff_hot_sample_13 at coordinate +3.79 (+3.71 to +3.85)
// Member draw_10 at coordinate +3.85 (+3.56 to +4.24)
// Member ff_hot_sample_10 at coordinate +3.91 (+3.83 to +3.94)
// Member ff_hot_sample_5 at coordinate +3.94 (+3.90 to +3.97)
// Member ff_hot_sample_12 at coordinate +4.08 (+4.05 to +4.10)
// Member ff_hot_sample_14 at coordinate +4.08 (+4.06 to +4.10)
// Member ff_hot_sample_15 at coordinate +4.10 (+4.08 to +4.11)
// Member ff_hot_sample_7 at coordinate +4.12 (+4.11 to +4.14)
// Member ff_hot_sample_1 at coordinate +4.13 (+4.10 to +4.16)
// Member ff_hot_sample_6 at coordinate +4.18 (+4.15 to +4.20)
// Member ff_hot_sample_11 at coordinate +4.25 (+4.21 to +4.28)
// Member ff_hot_sample_8 at coordinate +4.29 (+4.23 to +4.33)
// Member ff_hot_sample_3 at coordinate +4.40 (+4.31 to +4.49)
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
      7'd0:     rm_slope = -24'sd118763;
      7'd1:     rm_slope = -24'sd123791;
      7'd2:     rm_slope = -24'sd128891;
      7'd3:     rm_slope = -24'sd134059;
      7'd4:     rm_slope = -24'sd139297;
      7'd5:     rm_slope = -24'sd144602;
      7'd6:     rm_slope = -24'sd150023;
      7'd7:     rm_slope = -24'sd155665;
      7'd8:     rm_slope = -24'sd161390;
      7'd9:     rm_slope = -24'sd167199;
      7'd10:    rm_slope = -24'sd173029;
      7'd11:    rm_slope = -24'sd178935;
      7'd12:    rm_slope = -24'sd184923;
      7'd13:    rm_slope = -24'sd190993;
      7'd14:    rm_slope = -24'sd197144;
      7'd15:    rm_slope = -24'sd203375;
      7'd16:    rm_slope = -24'sd114066;
      7'd17:    rm_slope = -24'sd118946;
      7'd18:    rm_slope = -24'sd123912;
      7'd19:    rm_slope = -24'sd128965;
      7'd20:    rm_slope = -24'sd134107;
      7'd21:    rm_slope = -24'sd139338;
      7'd22:    rm_slope = -24'sd144692;
      7'd23:    rm_slope = -24'sd150266;
      7'd24:    rm_slope = -24'sd155937;
      7'd25:    rm_slope = -24'sd161704;
      7'd26:    rm_slope = -24'sd167572;
      7'd27:    rm_slope = -24'sd173536;
      7'd28:    rm_slope = -24'sd179597;
      7'd29:    rm_slope = -24'sd185753;
      7'd30:    rm_slope = -24'sd192006;
      7'd31:    rm_slope = -24'sd198354;
      7'd32:    rm_slope = -24'sd110611;
      7'd33:    rm_slope = -24'sd115355;
      7'd34:    rm_slope = -24'sd120193;
      7'd35:    rm_slope = -24'sd125127;
      7'd36:    rm_slope = -24'sd130161;
      7'd37:    rm_slope = -24'sd135296;
      7'd38:    rm_slope = -24'sd140553;
      7'd39:    rm_slope = -24'sd146077;
      7'd40:    rm_slope = -24'sd151708;
      7'd41:    rm_slope = -24'sd157446;
      7'd42:    rm_slope = -24'sd163383;
      7'd43:    rm_slope = -24'sd169441;
      7'd44:    rm_slope = -24'sd175610;
      7'd45:    rm_slope = -24'sd181892;
      7'd46:    rm_slope = -24'sd188286;
      7'd47:    rm_slope = -24'sd194794;
      7'd48:    rm_slope = -24'sd114763;
      7'd49:    rm_slope = -24'sd119867;
      7'd50:    rm_slope = -24'sd125062;
      7'd51:    rm_slope = -24'sd130349;
      7'd52:    rm_slope = -24'sd135728;
      7'd53:    rm_slope = -24'sd141200;
      7'd54:    rm_slope = -24'sd146775;
      7'd55:    rm_slope = -24'sd152504;
      7'd56:    rm_slope = -24'sd158321;
      7'd57:    rm_slope = -24'sd164224;
      7'd58:    rm_slope = -24'sd170200;
      7'd59:    rm_slope = -24'sd176260;
      7'd60:    rm_slope = -24'sd182405;
      7'd61:    rm_slope = -24'sd188633;
      7'd62:    rm_slope = -24'sd194945;
      7'd63:    rm_slope = -24'sd201340;
      7'd64:    rm_slope = -24'sd115325;
      7'd65:    rm_slope = -24'sd120816;
      7'd66:    rm_slope = -24'sd126395;
      7'd67:    rm_slope = -24'sd132060;
      7'd68:    rm_slope = -24'sd137812;
      7'd69:    rm_slope = -24'sd143650;
      7'd70:    rm_slope = -24'sd149559;
      7'd71:    rm_slope = -24'sd155440;
      7'd72:    rm_slope = -24'sd161399;
      7'd73:    rm_slope = -24'sd167435;
      7'd74:    rm_slope = -24'sd173425;
      7'd75:    rm_slope = -24'sd179476;
      7'd76:    rm_slope = -24'sd185601;
      7'd77:    rm_slope = -24'sd191799;
      7'd78:    rm_slope = -24'sd198071;
      7'd79:    rm_slope = -24'sd204416;
      7'd80:    rm_slope = -24'sd118360;
      7'd81:    rm_slope = -24'sd123819;
      7'd82:    rm_slope = -24'sd129361;
      7'd83:    rm_slope = -24'sd134985;
      7'd84:    rm_slope = -24'sd140691;
      7'd85:    rm_slope = -24'sd146480;
      7'd86:    rm_slope = -24'sd152354;
      7'd87:    rm_slope = -24'sd158271;
      7'd88:    rm_slope = -24'sd164261;
      7'd89:    rm_slope = -24'sd170323;
      7'd90:    rm_slope = -24'sd176442;
      7'd91:    rm_slope = -24'sd182625;
      7'd92:    rm_slope = -24'sd188873;
      7'd93:    rm_slope = -24'sd195185;
      7'd94:    rm_slope = -24'sd201558;
      7'd95:    rm_slope = -24'sd207990;
      7'd96:    rm_slope = -24'sd127436;
      7'd97:    rm_slope = -24'sd132991;
      7'd98:    rm_slope = -24'sd138608;
      7'd99:    rm_slope = -24'sd144285;
      7'd100:   rm_slope = -24'sd150021;
      7'd101:   rm_slope = -24'sd155815;
      7'd102:   rm_slope = -24'sd161627;
      7'd103:   rm_slope = -24'sd167151;
      7'd104:   rm_slope = -24'sd172735;
      7'd105:   rm_slope = -24'sd178378;
      7'd106:   rm_slope = -24'sd184360;
      7'd107:   rm_slope = -24'sd190408;
      7'd108:   rm_slope = -24'sd196487;
      7'd109:   rm_slope = -24'sd202595;
      7'd110:   rm_slope = -24'sd208730;
      7'd111:   rm_slope = -24'sd214888;
      7'd112:   rm_slope = -24'sd130792;
      7'd113:   rm_slope = -24'sd136707;
      7'd114:   rm_slope = -24'sd142656;
      7'd115:   rm_slope = -24'sd148638;
      7'd116:   rm_slope = -24'sd154649;
      7'd117:   rm_slope = -24'sd160686;
      7'd118:   rm_slope = -24'sd166639;
      7'd119:   rm_slope = -24'sd172133;
      7'd120:   rm_slope = -24'sd177664;
      7'd121:   rm_slope = -24'sd183233;
      7'd122:   rm_slope = -24'sd189020;
      7'd123:   rm_slope = -24'sd194851;
      7'd124:   rm_slope = -24'sd200702;
      7'd125:   rm_slope = -24'sd206570;
      7'd126:   rm_slope = -24'sd212455;
      7'd127:   rm_slope = -24'sd218351;
      default:  rm_slope = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // Curvature of V against M, index 16 * node + temperature
  // -------------------------------------------------------------------------
  function automatic logic signed [CURVE_W-1:0] rm_curve(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_curve = 24'sd23373;
      7'd1:     rm_curve = 24'sd24175;
      7'd2:     rm_curve = 24'sd24942;
      7'd3:     rm_curve = 24'sd25668;
      7'd4:     rm_curve = 24'sd26346;
      7'd5:     rm_curve = 24'sd26968;
      7'd6:     rm_curve = 24'sd27558;
      7'd7:     rm_curve = 24'sd28464;
      7'd8:     rm_curve = 24'sd29334;
      7'd9:     rm_curve = 24'sd30161;
      7'd10:    rm_curve = 24'sd30977;
      7'd11:    rm_curve = 24'sd31751;
      7'd12:    rm_curve = 24'sd32471;
      7'd13:    rm_curve = 24'sd33130;
      7'd14:    rm_curve = 24'sd33719;
      7'd15:    rm_curve = 24'sd34231;
      7'd16:    rm_curve = 24'sd22129;
      7'd17:    rm_curve = 24'sd23220;
      7'd18:    rm_curve = 24'sd24321;
      7'd19:    rm_curve = 24'sd25429;
      7'd20:    rm_curve = 24'sd26541;
      7'd21:    rm_curve = 24'sd27654;
      7'd22:    rm_curve = 24'sd28752;
      7'd23:    rm_curve = 24'sd29782;
      7'd24:    rm_curve = 24'sd30782;
      7'd25:    rm_curve = 24'sd31744;
      7'd26:    rm_curve = 24'sd32562;
      7'd27:    rm_curve = 24'sd33300;
      7'd28:    rm_curve = 24'sd33958;
      7'd29:    rm_curve = 24'sd34525;
      7'd30:    rm_curve = 24'sd34989;
      7'd31:    rm_curve = 24'sd35337;
      7'd32:    rm_curve = 24'sd20999;
      7'd33:    rm_curve = 24'sd22332;
      7'd34:    rm_curve = 24'sd23718;
      7'd35:    rm_curve = 24'sd25157;
      7'd36:    rm_curve = 24'sd26653;
      7'd37:    rm_curve = 24'sd28204;
      7'd38:    rm_curve = 24'sd29759;
      7'd39:    rm_curve = 24'sd30836;
      7'd40:    rm_curve = 24'sd31883;
      7'd41:    rm_curve = 24'sd32891;
      7'd42:    rm_curve = 24'sd33610;
      7'd43:    rm_curve = 24'sd34200;
      7'd44:    rm_curve = 24'sd34673;
      7'd45:    rm_curve = 24'sd35011;
      7'd46:    rm_curve = 24'sd35200;
      7'd47:    rm_curve = 24'sd35219;
      7'd48:    rm_curve = 24'sd22879;
      7'd49:    rm_curve = 24'sd23790;
      7'd50:    rm_curve = 24'sd24687;
      7'd51:    rm_curve = 24'sd25567;
      7'd52:    rm_curve = 24'sd26424;
      7'd53:    rm_curve = 24'sd27253;
      7'd54:    rm_curve = 24'sd28021;
      7'd55:    rm_curve = 24'sd28496;
      7'd56:    rm_curve = 24'sd28887;
      7'd57:    rm_curve = 24'sd29182;
      7'd58:    rm_curve = 24'sd29454;
      7'd59:    rm_curve = 24'sd29631;
      7'd60:    rm_curve = 24'sd29692;
      7'd61:    rm_curve = 24'sd29626;
      7'd62:    rm_curve = 24'sd29420;
      7'd63:    rm_curve = 24'sd29060;
      7'd64:    rm_curve = 24'sd24819;
      7'd65:    rm_curve = 24'sd25314;
      7'd66:    rm_curve = 24'sd25734;
      7'd67:    rm_curve = 24'sd26068;
      7'd68:    rm_curve = 24'sd26307;
      7'd69:    rm_curve = 24'sd26440;
      7'd70:    rm_curve = 24'sd26478;
      7'd71:    rm_curve = 24'sd26614;
      7'd72:    rm_curve = 24'sd26636;
      7'd73:    rm_curve = 24'sd26531;
      7'd74:    rm_curve = 24'sd26671;
      7'd75:    rm_curve = 24'sd26769;
      7'd76:    rm_curve = 24'sd26778;
      7'd77:    rm_curve = 24'sd26690;
      7'd78:    rm_curve = 24'sd26495;
      7'd79:    rm_curve = 24'sd26186;
      7'd80:    rm_curve = 24'sd22058;
      7'd81:    rm_curve = 24'sd22570;
      7'd82:    rm_curve = 24'sd23038;
      7'd83:    rm_curve = 24'sd23456;
      7'd84:    rm_curve = 24'sd23817;
      7'd85:    rm_curve = 24'sd24116;
      7'd86:    rm_curve = 24'sd24314;
      7'd87:    rm_curve = 24'sd24350;
      7'd88:    rm_curve = 24'sd24283;
      7'd89:    rm_curve = 24'sd24104;
      7'd90:    rm_curve = 24'sd23771;
      7'd91:    rm_curve = 24'sd23305;
      7'd92:    rm_curve = 24'sd22702;
      7'd93:    rm_curve = 24'sd21949;
      7'd94:    rm_curve = 24'sd21035;
      7'd95:    rm_curve = 24'sd19948;
      7'd96:    rm_curve = 24'sd17905;
      7'd97:    rm_curve = 24'sd17965;
      7'd98:    rm_curve = 24'sd17953;
      7'd99:    rm_curve = 24'sd17864;
      7'd100:   rm_curve = 24'sd17689;
      7'd101:   rm_curve = 24'sd17422;
      7'd102:   rm_curve = 24'sd17125;
      7'd103:   rm_curve = 24'sd17408;
      7'd104:   rm_curve = 24'sd17666;
      7'd105:   rm_curve = 24'sd17899;
      7'd106:   rm_curve = 24'sd17077;
      7'd107:   rm_curve = 24'sd16003;
      7'd108:   rm_curve = 24'sd14775;
      7'd109:   rm_curve = 24'sd13385;
      7'd110:   rm_curve = 24'sd11821;
      7'd111:   rm_curve = 24'sd10072;
      7'd112:   rm_curve = 24'sd17626;
      7'd113:   rm_curve = 24'sd17007;
      7'd114:   rm_curve = 24'sd16252;
      7'd115:   rm_curve = 24'sd15348;
      7'd116:   rm_curve = 24'sd14284;
      7'd117:   rm_curve = 24'sd13050;
      7'd118:   rm_curve = 24'sd11849;
      7'd119:   rm_curve = 24'sd11534;
      7'd120:   rm_curve = 24'sd11162;
      7'd121:   rm_curve = 24'sd10730;
      7'd122:   rm_curve = 24'sd9687;
      7'd123:   rm_curve = 24'sd8456;
      7'd124:   rm_curve = 24'sd7087;
      7'd125:   rm_curve = 24'sd5572;
      7'd126:   rm_curve = 24'sd3902;
      7'd127:   rm_curve = 24'sd2069;
      default:  rm_curve = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // V at M equal to zero, index 16 * node + temperature
  // -------------------------------------------------------------------------
  function automatic logic signed [INTERCEPT_W-1:0] rm_intercept(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_intercept = 28'sd4798573;
      7'd1:     rm_intercept = 28'sd4816151;
      7'd2:     rm_intercept = 28'sd4834029;
      7'd3:     rm_intercept = 28'sd4852207;
      7'd4:     rm_intercept = 28'sd4870690;
      7'd5:     rm_intercept = 28'sd4889478;
      7'd6:     rm_intercept = 28'sd4908162;
      7'd7:     rm_intercept = 28'sd4925640;
      7'd8:     rm_intercept = 28'sd4943412;
      7'd9:     rm_intercept = 28'sd4961482;
      7'd10:    rm_intercept = 28'sd4980172;
      7'd11:    rm_intercept = 28'sd4999205;
      7'd12:    rm_intercept = 28'sd5018550;
      7'd13:    rm_intercept = 28'sd5038211;
      7'd14:    rm_intercept = 28'sd5058192;
      7'd15:    rm_intercept = 28'sd5078497;
      7'd16:    rm_intercept = 28'sd4732382;
      7'd17:    rm_intercept = 28'sd4745939;
      7'd18:    rm_intercept = 28'sd4759747;
      7'd19:    rm_intercept = 28'sd4773810;
      7'd20:    rm_intercept = 28'sd4788134;
      7'd21:    rm_intercept = 28'sd4802722;
      7'd22:    rm_intercept = 28'sd4817326;
      7'd23:    rm_intercept = 28'sd4831118;
      7'd24:    rm_intercept = 28'sd4845170;
      7'd25:    rm_intercept = 28'sd4859487;
      7'd26:    rm_intercept = 28'sd4873839;
      7'd27:    rm_intercept = 28'sd4888433;
      7'd28:    rm_intercept = 28'sd4903301;
      7'd29:    rm_intercept = 28'sd4918448;
      7'd30:    rm_intercept = 28'sd4933878;
      7'd31:    rm_intercept = 28'sd4949595;
      7'd32:    rm_intercept = 28'sd4661235;
      7'd33:    rm_intercept = 28'sd4671805;
      7'd34:    rm_intercept = 28'sd4682580;
      7'd35:    rm_intercept = 28'sd4693563;
      7'd36:    rm_intercept = 28'sd4704760;
      7'd37:    rm_intercept = 28'sd4716178;
      7'd38:    rm_intercept = 28'sd4727746;
      7'd39:    rm_intercept = 28'sd4738876;
      7'd40:    rm_intercept = 28'sd4750238;
      7'd41:    rm_intercept = 28'sd4761837;
      7'd42:    rm_intercept = 28'sd4772666;
      7'd43:    rm_intercept = 28'sd4783610;
      7'd44:    rm_intercept = 28'sd4794786;
      7'd45:    rm_intercept = 28'sd4806198;
      7'd46:    rm_intercept = 28'sd4817853;
      7'd47:    rm_intercept = 28'sd4829754;
      7'd48:    rm_intercept = 28'sd4565186;
      7'd49:    rm_intercept = 28'sd4580824;
      7'd50:    rm_intercept = 28'sd4596794;
      7'd51:    rm_intercept = 28'sd4613098;
      7'd52:    rm_intercept = 28'sd4629743;
      7'd53:    rm_intercept = 28'sd4646733;
      7'd54:    rm_intercept = 28'sd4663911;
      7'd55:    rm_intercept = 28'sd4680398;
      7'd56:    rm_intercept = 28'sd4697213;
      7'd57:    rm_intercept = 28'sd4714359;
      7'd58:    rm_intercept = 28'sd4730704;
      7'd59:    rm_intercept = 28'sd4747225;
      7'd60:    rm_intercept = 28'sd4764050;
      7'd61:    rm_intercept = 28'sd4781184;
      7'd62:    rm_intercept = 28'sd4798630;
      7'd63:    rm_intercept = 28'sd4816391;
      7'd64:    rm_intercept = 28'sd4460813;
      7'd65:    rm_intercept = 28'sd4478302;
      7'd66:    rm_intercept = 28'sd4496255;
      7'd67:    rm_intercept = 28'sd4514670;
      7'd68:    rm_intercept = 28'sd4533547;
      7'd69:    rm_intercept = 28'sd4552885;
      7'd70:    rm_intercept = 28'sd4572581;
      7'd71:    rm_intercept = 28'sd4591746;
      7'd72:    rm_intercept = 28'sd4611297;
      7'd73:    rm_intercept = 28'sd4631237;
      7'd74:    rm_intercept = 28'sd4649922;
      7'd75:    rm_intercept = 28'sd4668742;
      7'd76:    rm_intercept = 28'sd4687880;
      7'd77:    rm_intercept = 28'sd4707338;
      7'd78:    rm_intercept = 28'sd4727119;
      7'd79:    rm_intercept = 28'sd4747226;
      7'd80:    rm_intercept = 28'sd4356454;
      7'd81:    rm_intercept = 28'sd4375701;
      7'd82:    rm_intercept = 28'sd4395409;
      7'd83:    rm_intercept = 28'sd4415575;
      7'd84:    rm_intercept = 28'sd4436199;
      7'd85:    rm_intercept = 28'sd4457282;
      7'd86:    rm_intercept = 28'sd4478615;
      7'd87:    rm_intercept = 28'sd4499120;
      7'd88:    rm_intercept = 28'sd4520020;
      7'd89:    rm_intercept = 28'sd4541316;
      7'd90:    rm_intercept = 28'sd4561631;
      7'd91:    rm_intercept = 28'sd4582153;
      7'd92:    rm_intercept = 28'sd4603034;
      7'd93:    rm_intercept = 28'sd4624275;
      7'd94:    rm_intercept = 28'sd4645877;
      7'd95:    rm_intercept = 28'sd4667841;
      7'd96:    rm_intercept = 28'sd4290128;
      7'd97:    rm_intercept = 28'sd4315354;
      7'd98:    rm_intercept = 28'sd4341079;
      7'd99:    rm_intercept = 28'sd4367302;
      7'd100:   rm_intercept = 28'sd4394020;
      7'd101:   rm_intercept = 28'sd4421231;
      7'd102:   rm_intercept = 28'sd4448795;
      7'd103:   rm_intercept = 28'sd4475504;
      7'd104:   rm_intercept = 28'sd4502527;
      7'd105:   rm_intercept = 28'sd4529870;
      7'd106:   rm_intercept = 28'sd4554993;
      7'd107:   rm_intercept = 28'sd4580202;
      7'd108:   rm_intercept = 28'sd4605776;
      7'd109:   rm_intercept = 28'sd4631714;
      7'd110:   rm_intercept = 28'sd4658010;
      7'd111:   rm_intercept = 28'sd4684663;
      7'd112:   rm_intercept = 28'sd4211115;
      7'd113:   rm_intercept = 28'sd4238636;
      7'd114:   rm_intercept = 28'sd4266819;
      7'd115:   rm_intercept = 28'sd4295644;
      7'd116:   rm_intercept = 28'sd4325095;
      7'd117:   rm_intercept = 28'sd4355159;
      7'd118:   rm_intercept = 28'sd4385215;
      7'd119:   rm_intercept = 28'sd4413351;
      7'd120:   rm_intercept = 28'sd4441779;
      7'd121:   rm_intercept = 28'sd4470503;
      7'd122:   rm_intercept = 28'sd4499012;
      7'd123:   rm_intercept = 28'sd4527818;
      7'd124:   rm_intercept = 28'sd4556978;
      7'd125:   rm_intercept = 28'sd4586488;
      7'd126:   rm_intercept = 28'sd4616345;
      7'd127:   rm_intercept = 28'sd4646546;
      default:  rm_intercept = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // R1 line at 1.20 V, index 16 * node + temperature
  // -------------------------------------------------------------------------
  function automatic logic [RATIO_REF_W-1:0] rm_r1_ref(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_r1_ref = 20'd111417;
      7'd1:     rm_r1_ref = 20'd114903;
      7'd2:     rm_r1_ref = 20'd118389;
      7'd3:     rm_r1_ref = 20'd121875;
      7'd4:     rm_r1_ref = 20'd125362;
      7'd5:     rm_r1_ref = 20'd128848;
      7'd6:     rm_r1_ref = 20'd132373;
      7'd7:     rm_r1_ref = 20'd136015;
      7'd8:     rm_r1_ref = 20'd139656;
      7'd9:     rm_r1_ref = 20'd143297;
      7'd10:    rm_r1_ref = 20'd146896;
      7'd11:    rm_r1_ref = 20'd150490;
      7'd12:    rm_r1_ref = 20'd154083;
      7'd13:    rm_r1_ref = 20'd157677;
      7'd14:    rm_r1_ref = 20'd161271;
      7'd15:    rm_r1_ref = 20'd164864;
      7'd16:    rm_r1_ref = 20'd106987;
      7'd17:    rm_r1_ref = 20'd110346;
      7'd18:    rm_r1_ref = 20'd113705;
      7'd19:    rm_r1_ref = 20'd117063;
      7'd20:    rm_r1_ref = 20'd120422;
      7'd21:    rm_r1_ref = 20'd123781;
      7'd22:    rm_r1_ref = 20'd127165;
      7'd23:    rm_r1_ref = 20'd130652;
      7'd24:    rm_r1_ref = 20'd134140;
      7'd25:    rm_r1_ref = 20'd137627;
      7'd26:    rm_r1_ref = 20'd141125;
      7'd27:    rm_r1_ref = 20'd144625;
      7'd28:    rm_r1_ref = 20'd148125;
      7'd29:    rm_r1_ref = 20'd151624;
      7'd30:    rm_r1_ref = 20'd155124;
      7'd31:    rm_r1_ref = 20'd158623;
      7'd32:    rm_r1_ref = 20'd104000;
      7'd33:    rm_r1_ref = 20'd107272;
      7'd34:    rm_r1_ref = 20'd110544;
      7'd35:    rm_r1_ref = 20'd113815;
      7'd36:    rm_r1_ref = 20'd117087;
      7'd37:    rm_r1_ref = 20'd120359;
      7'd38:    rm_r1_ref = 20'd123640;
      7'd39:    rm_r1_ref = 20'd127008;
      7'd40:    rm_r1_ref = 20'd130375;
      7'd41:    rm_r1_ref = 20'd133743;
      7'd42:    rm_r1_ref = 20'd137182;
      7'd43:    rm_r1_ref = 20'd140630;
      7'd44:    rm_r1_ref = 20'd144077;
      7'd45:    rm_r1_ref = 20'd147525;
      7'd46:    rm_r1_ref = 20'd150972;
      7'd47:    rm_r1_ref = 20'd154419;
      7'd48:    rm_r1_ref = 20'd111639;
      7'd49:    rm_r1_ref = 20'd115123;
      7'd50:    rm_r1_ref = 20'd118607;
      7'd51:    rm_r1_ref = 20'd122091;
      7'd52:    rm_r1_ref = 20'd125575;
      7'd53:    rm_r1_ref = 20'd129059;
      7'd54:    rm_r1_ref = 20'd132555;
      7'd55:    rm_r1_ref = 20'd136137;
      7'd56:    rm_r1_ref = 20'd139718;
      7'd57:    rm_r1_ref = 20'd143299;
      7'd58:    rm_r1_ref = 20'd146932;
      7'd59:    rm_r1_ref = 20'd150571;
      7'd60:    rm_r1_ref = 20'd154210;
      7'd61:    rm_r1_ref = 20'd157849;
      7'd62:    rm_r1_ref = 20'd161487;
      7'd63:    rm_r1_ref = 20'd165126;
      7'd64:    rm_r1_ref = 20'd115888;
      7'd65:    rm_r1_ref = 20'd119514;
      7'd66:    rm_r1_ref = 20'd123140;
      7'd67:    rm_r1_ref = 20'd126766;
      7'd68:    rm_r1_ref = 20'd130392;
      7'd69:    rm_r1_ref = 20'd134018;
      7'd70:    rm_r1_ref = 20'd137652;
      7'd71:    rm_r1_ref = 20'd141366;
      7'd72:    rm_r1_ref = 20'd145079;
      7'd73:    rm_r1_ref = 20'd148793;
      7'd74:    rm_r1_ref = 20'd152561;
      7'd75:    rm_r1_ref = 20'd156335;
      7'd76:    rm_r1_ref = 20'd160109;
      7'd77:    rm_r1_ref = 20'd163883;
      7'd78:    rm_r1_ref = 20'd167657;
      7'd79:    rm_r1_ref = 20'd171431;
      7'd80:    rm_r1_ref = 20'd119920;
      7'd81:    rm_r1_ref = 20'd123651;
      7'd82:    rm_r1_ref = 20'd127382;
      7'd83:    rm_r1_ref = 20'd131113;
      7'd84:    rm_r1_ref = 20'd134844;
      7'd85:    rm_r1_ref = 20'd138575;
      7'd86:    rm_r1_ref = 20'd142318;
      7'd87:    rm_r1_ref = 20'd146143;
      7'd88:    rm_r1_ref = 20'd149968;
      7'd89:    rm_r1_ref = 20'd153793;
      7'd90:    rm_r1_ref = 20'd157656;
      7'd91:    rm_r1_ref = 20'd161523;
      7'd92:    rm_r1_ref = 20'd165389;
      7'd93:    rm_r1_ref = 20'd169256;
      7'd94:    rm_r1_ref = 20'd173123;
      7'd95:    rm_r1_ref = 20'd176990;
      7'd96:    rm_r1_ref = 20'd130019;
      7'd97:    rm_r1_ref = 20'd133963;
      7'd98:    rm_r1_ref = 20'd137908;
      7'd99:    rm_r1_ref = 20'd141853;
      7'd100:   rm_r1_ref = 20'd145797;
      7'd101:   rm_r1_ref = 20'd149742;
      7'd102:   rm_r1_ref = 20'd153694;
      7'd103:   rm_r1_ref = 20'd157714;
      7'd104:   rm_r1_ref = 20'd161734;
      7'd105:   rm_r1_ref = 20'd165754;
      7'd106:   rm_r1_ref = 20'd169814;
      7'd107:   rm_r1_ref = 20'd173879;
      7'd108:   rm_r1_ref = 20'd177943;
      7'd109:   rm_r1_ref = 20'd182008;
      7'd110:   rm_r1_ref = 20'd186073;
      7'd111:   rm_r1_ref = 20'd190138;
      7'd112:   rm_r1_ref = 20'd136331;
      7'd113:   rm_r1_ref = 20'd140392;
      7'd114:   rm_r1_ref = 20'd144454;
      7'd115:   rm_r1_ref = 20'd148515;
      7'd116:   rm_r1_ref = 20'd152577;
      7'd117:   rm_r1_ref = 20'd156638;
      7'd118:   rm_r1_ref = 20'd160719;
      7'd119:   rm_r1_ref = 20'd164870;
      7'd120:   rm_r1_ref = 20'd169021;
      7'd121:   rm_r1_ref = 20'd173173;
      7'd122:   rm_r1_ref = 20'd177321;
      7'd123:   rm_r1_ref = 20'd181468;
      7'd124:   rm_r1_ref = 20'd185616;
      7'd125:   rm_r1_ref = 20'd189763;
      7'd126:   rm_r1_ref = 20'd193911;
      7'd127:   rm_r1_ref = 20'd198058;
      default:  rm_r1_ref = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // R1 line slope per volt, index 16 * node + temperature
  // -------------------------------------------------------------------------
  function automatic logic signed [R1_SLOPE_W-1:0] rm_r1_per_volt(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_r1_per_volt = -24'sd88568;
      7'd1:     rm_r1_per_volt = -24'sd100273;
      7'd2:     rm_r1_per_volt = -24'sd111978;
      7'd3:     rm_r1_per_volt = -24'sd123683;
      7'd4:     rm_r1_per_volt = -24'sd135388;
      7'd5:     rm_r1_per_volt = -24'sd147093;
      7'd6:     rm_r1_per_volt = -24'sd158773;
      7'd7:     rm_r1_per_volt = -24'sd170204;
      7'd8:     rm_r1_per_volt = -24'sd181635;
      7'd9:     rm_r1_per_volt = -24'sd193066;
      7'd10:    rm_r1_per_volt = -24'sd204813;
      7'd11:    rm_r1_per_volt = -24'sd216594;
      7'd12:    rm_r1_per_volt = -24'sd228376;
      7'd13:    rm_r1_per_volt = -24'sd240158;
      7'd14:    rm_r1_per_volt = -24'sd251940;
      7'd15:    rm_r1_per_volt = -24'sd263721;
      7'd16:    rm_r1_per_volt = -24'sd68128;
      7'd17:    rm_r1_per_volt = -24'sd77864;
      7'd18:    rm_r1_per_volt = -24'sd87600;
      7'd19:    rm_r1_per_volt = -24'sd97335;
      7'd20:    rm_r1_per_volt = -24'sd107071;
      7'd21:    rm_r1_per_volt = -24'sd116806;
      7'd22:    rm_r1_per_volt = -24'sd126561;
      7'd23:    rm_r1_per_volt = -24'sd136476;
      7'd24:    rm_r1_per_volt = -24'sd146390;
      7'd25:    rm_r1_per_volt = -24'sd156305;
      7'd26:    rm_r1_per_volt = -24'sd166246;
      7'd27:    rm_r1_per_volt = -24'sd176190;
      7'd28:    rm_r1_per_volt = -24'sd186134;
      7'd29:    rm_r1_per_volt = -24'sd196078;
      7'd30:    rm_r1_per_volt = -24'sd206022;
      7'd31:    rm_r1_per_volt = -24'sd215966;
      7'd32:    rm_r1_per_volt = -24'sd49283;
      7'd33:    rm_r1_per_volt = -24'sd57596;
      7'd34:    rm_r1_per_volt = -24'sd65909;
      7'd35:    rm_r1_per_volt = -24'sd74222;
      7'd36:    rm_r1_per_volt = -24'sd82535;
      7'd37:    rm_r1_per_volt = -24'sd90848;
      7'd38:    rm_r1_per_volt = -24'sd99235;
      7'd39:    rm_r1_per_volt = -24'sd108291;
      7'd40:    rm_r1_per_volt = -24'sd117348;
      7'd41:    rm_r1_per_volt = -24'sd126404;
      7'd42:    rm_r1_per_volt = -24'sd135296;
      7'd43:    rm_r1_per_volt = -24'sd144169;
      7'd44:    rm_r1_per_volt = -24'sd153043;
      7'd45:    rm_r1_per_volt = -24'sd161916;
      7'd46:    rm_r1_per_volt = -24'sd170790;
      7'd47:    rm_r1_per_volt = -24'sd179663;
      7'd48:    rm_r1_per_volt = -24'sd88758;
      7'd49:    rm_r1_per_volt = -24'sd101737;
      7'd50:    rm_r1_per_volt = -24'sd114716;
      7'd51:    rm_r1_per_volt = -24'sd127695;
      7'd52:    rm_r1_per_volt = -24'sd140674;
      7'd53:    rm_r1_per_volt = -24'sd153653;
      7'd54:    rm_r1_per_volt = -24'sd166746;
      7'd55:    rm_r1_per_volt = -24'sd180633;
      7'd56:    rm_r1_per_volt = -24'sd194520;
      7'd57:    rm_r1_per_volt = -24'sd208408;
      7'd58:    rm_r1_per_volt = -24'sd222941;
      7'd59:    rm_r1_per_volt = -24'sd237546;
      7'd60:    rm_r1_per_volt = -24'sd252152;
      7'd61:    rm_r1_per_volt = -24'sd266757;
      7'd62:    rm_r1_per_volt = -24'sd281362;
      7'd63:    rm_r1_per_volt = -24'sd295967;
      7'd64:    rm_r1_per_volt = -24'sd106568;
      7'd65:    rm_r1_per_volt = -24'sd121897;
      7'd66:    rm_r1_per_volt = -24'sd137227;
      7'd67:    rm_r1_per_volt = -24'sd152556;
      7'd68:    rm_r1_per_volt = -24'sd167886;
      7'd69:    rm_r1_per_volt = -24'sd183216;
      7'd70:    rm_r1_per_volt = -24'sd198623;
      7'd71:    rm_r1_per_volt = -24'sd214729;
      7'd72:    rm_r1_per_volt = -24'sd230835;
      7'd73:    rm_r1_per_volt = -24'sd246941;
      7'd74:    rm_r1_per_volt = -24'sd264897;
      7'd75:    rm_r1_per_volt = -24'sd283058;
      7'd76:    rm_r1_per_volt = -24'sd301219;
      7'd77:    rm_r1_per_volt = -24'sd319380;
      7'd78:    rm_r1_per_volt = -24'sd337541;
      7'd79:    rm_r1_per_volt = -24'sd355702;
      7'd80:    rm_r1_per_volt = -24'sd117392;
      7'd81:    rm_r1_per_volt = -24'sd134974;
      7'd82:    rm_r1_per_volt = -24'sd152555;
      7'd83:    rm_r1_per_volt = -24'sd170137;
      7'd84:    rm_r1_per_volt = -24'sd187718;
      7'd85:    rm_r1_per_volt = -24'sd205300;
      7'd86:    rm_r1_per_volt = -24'sd223068;
      7'd87:    rm_r1_per_volt = -24'sd241948;
      7'd88:    rm_r1_per_volt = -24'sd260828;
      7'd89:    rm_r1_per_volt = -24'sd279708;
      7'd90:    rm_r1_per_volt = -24'sd299874;
      7'd91:    rm_r1_per_volt = -24'sd320183;
      7'd92:    rm_r1_per_volt = -24'sd340492;
      7'd93:    rm_r1_per_volt = -24'sd360802;
      7'd94:    rm_r1_per_volt = -24'sd381111;
      7'd95:    rm_r1_per_volt = -24'sd401420;
      7'd96:    rm_r1_per_volt = -24'sd193300;
      7'd97:    rm_r1_per_volt = -24'sd215660;
      7'd98:    rm_r1_per_volt = -24'sd238021;
      7'd99:    rm_r1_per_volt = -24'sd260381;
      7'd100:   rm_r1_per_volt = -24'sd282742;
      7'd101:   rm_r1_per_volt = -24'sd305102;
      7'd102:   rm_r1_per_volt = -24'sd327616;
      7'd103:   rm_r1_per_volt = -24'sd351509;
      7'd104:   rm_r1_per_volt = -24'sd375402;
      7'd105:   rm_r1_per_volt = -24'sd399295;
      7'd106:   rm_r1_per_volt = -24'sd424486;
      7'd107:   rm_r1_per_volt = -24'sd449822;
      7'd108:   rm_r1_per_volt = -24'sd475157;
      7'd109:   rm_r1_per_volt = -24'sd500493;
      7'd110:   rm_r1_per_volt = -24'sd525828;
      7'd111:   rm_r1_per_volt = -24'sd551164;
      7'd112:   rm_r1_per_volt = -24'sd240400;
      7'd113:   rm_r1_per_volt = -24'sd267021;
      7'd114:   rm_r1_per_volt = -24'sd293642;
      7'd115:   rm_r1_per_volt = -24'sd320263;
      7'd116:   rm_r1_per_volt = -24'sd346883;
      7'd117:   rm_r1_per_volt = -24'sd373504;
      7'd118:   rm_r1_per_volt = -24'sd400318;
      7'd119:   rm_r1_per_volt = -24'sd428018;
      7'd120:   rm_r1_per_volt = -24'sd455718;
      7'd121:   rm_r1_per_volt = -24'sd483419;
      7'd122:   rm_r1_per_volt = -24'sd510923;
      7'd123:   rm_r1_per_volt = -24'sd538406;
      7'd124:   rm_r1_per_volt = -24'sd565888;
      7'd125:   rm_r1_per_volt = -24'sd593371;
      7'd126:   rm_r1_per_volt = -24'sd620853;
      7'd127:   rm_r1_per_volt = -24'sd648336;
      default:  rm_r1_per_volt = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // R2 at 1.20 V, index 16 * node + temperature
  // -------------------------------------------------------------------------
  function automatic logic [RATIO_REF_W-1:0] rm_r2_ref(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_r2_ref = 20'd125049;
      7'd1:     rm_r2_ref = 20'd127441;
      7'd2:     rm_r2_ref = 20'd129834;
      7'd3:     rm_r2_ref = 20'd132226;
      7'd4:     rm_r2_ref = 20'd134618;
      7'd5:     rm_r2_ref = 20'd137010;
      7'd6:     rm_r2_ref = 20'd139463;
      7'd7:     rm_r2_ref = 20'd142107;
      7'd8:     rm_r2_ref = 20'd144752;
      7'd9:     rm_r2_ref = 20'd147397;
      7'd10:    rm_r2_ref = 20'd149983;
      7'd11:    rm_r2_ref = 20'd152563;
      7'd12:    rm_r2_ref = 20'd155142;
      7'd13:    rm_r2_ref = 20'd157722;
      7'd14:    rm_r2_ref = 20'd160301;
      7'd15:    rm_r2_ref = 20'd162881;
      7'd16:    rm_r2_ref = 20'd124313;
      7'd17:    rm_r2_ref = 20'd126768;
      7'd18:    rm_r2_ref = 20'd129223;
      7'd19:    rm_r2_ref = 20'd131678;
      7'd20:    rm_r2_ref = 20'd134133;
      7'd21:    rm_r2_ref = 20'd136588;
      7'd22:    rm_r2_ref = 20'd139082;
      7'd23:    rm_r2_ref = 20'd141735;
      7'd24:    rm_r2_ref = 20'd144388;
      7'd25:    rm_r2_ref = 20'd147042;
      7'd26:    rm_r2_ref = 20'd149719;
      7'd27:    rm_r2_ref = 20'd152399;
      7'd28:    rm_r2_ref = 20'd155080;
      7'd29:    rm_r2_ref = 20'd157760;
      7'd30:    rm_r2_ref = 20'd160440;
      7'd31:    rm_r2_ref = 20'd163120;
      7'd32:    rm_r2_ref = 20'd125302;
      7'd33:    rm_r2_ref = 20'd127792;
      7'd34:    rm_r2_ref = 20'd130283;
      7'd35:    rm_r2_ref = 20'd132774;
      7'd36:    rm_r2_ref = 20'd135265;
      7'd37:    rm_r2_ref = 20'd137756;
      7'd38:    rm_r2_ref = 20'd140261;
      7'd39:    rm_r2_ref = 20'd142890;
      7'd40:    rm_r2_ref = 20'd145520;
      7'd41:    rm_r2_ref = 20'd148149;
      7'd42:    rm_r2_ref = 20'd150903;
      7'd43:    rm_r2_ref = 20'd153671;
      7'd44:    rm_r2_ref = 20'd156439;
      7'd45:    rm_r2_ref = 20'd159207;
      7'd46:    rm_r2_ref = 20'd161975;
      7'd47:    rm_r2_ref = 20'd164742;
      7'd48:    rm_r2_ref = 20'd139002;
      7'd49:    rm_r2_ref = 20'd141343;
      7'd50:    rm_r2_ref = 20'd143683;
      7'd51:    rm_r2_ref = 20'd146024;
      7'd52:    rm_r2_ref = 20'd148365;
      7'd53:    rm_r2_ref = 20'd150706;
      7'd54:    rm_r2_ref = 20'd153069;
      7'd55:    rm_r2_ref = 20'd155582;
      7'd56:    rm_r2_ref = 20'd158096;
      7'd57:    rm_r2_ref = 20'd160609;
      7'd58:    rm_r2_ref = 20'd163240;
      7'd59:    rm_r2_ref = 20'd165885;
      7'd60:    rm_r2_ref = 20'd168529;
      7'd61:    rm_r2_ref = 20'd171173;
      7'd62:    rm_r2_ref = 20'd173818;
      7'd63:    rm_r2_ref = 20'd176462;
      7'd64:    rm_r2_ref = 20'd149928;
      7'd65:    rm_r2_ref = 20'd152197;
      7'd66:    rm_r2_ref = 20'd154467;
      7'd67:    rm_r2_ref = 20'd156736;
      7'd68:    rm_r2_ref = 20'd159006;
      7'd69:    rm_r2_ref = 20'd161275;
      7'd70:    rm_r2_ref = 20'd163562;
      7'd71:    rm_r2_ref = 20'd166000;
      7'd72:    rm_r2_ref = 20'd168438;
      7'd73:    rm_r2_ref = 20'd170876;
      7'd74:    rm_r2_ref = 20'd173478;
      7'd75:    rm_r2_ref = 20'd176098;
      7'd76:    rm_r2_ref = 20'd178718;
      7'd77:    rm_r2_ref = 20'd181338;
      7'd78:    rm_r2_ref = 20'd183958;
      7'd79:    rm_r2_ref = 20'd186578;
      7'd80:    rm_r2_ref = 20'd160501;
      7'd81:    rm_r2_ref = 20'd162725;
      7'd82:    rm_r2_ref = 20'd164949;
      7'd83:    rm_r2_ref = 20'd167173;
      7'd84:    rm_r2_ref = 20'd169397;
      7'd85:    rm_r2_ref = 20'd171621;
      7'd86:    rm_r2_ref = 20'd173873;
      7'd87:    rm_r2_ref = 20'd176303;
      7'd88:    rm_r2_ref = 20'd178733;
      7'd89:    rm_r2_ref = 20'd181163;
      7'd90:    rm_r2_ref = 20'd183714;
      7'd91:    rm_r2_ref = 20'd186279;
      7'd92:    rm_r2_ref = 20'd188844;
      7'd93:    rm_r2_ref = 20'd191408;
      7'd94:    rm_r2_ref = 20'd193973;
      7'd95:    rm_r2_ref = 20'd196538;
      7'd96:    rm_r2_ref = 20'd175476;
      7'd97:    rm_r2_ref = 20'd177537;
      7'd98:    rm_r2_ref = 20'd179598;
      7'd99:    rm_r2_ref = 20'd181658;
      7'd100:   rm_r2_ref = 20'd183719;
      7'd101:   rm_r2_ref = 20'd185780;
      7'd102:   rm_r2_ref = 20'd187864;
      7'd103:   rm_r2_ref = 20'd190155;
      7'd104:   rm_r2_ref = 20'd192447;
      7'd105:   rm_r2_ref = 20'd194738;
      7'd106:   rm_r2_ref = 20'd197196;
      7'd107:   rm_r2_ref = 20'd199673;
      7'd108:   rm_r2_ref = 20'd202150;
      7'd109:   rm_r2_ref = 20'd204627;
      7'd110:   rm_r2_ref = 20'd207104;
      7'd111:   rm_r2_ref = 20'd209581;
      7'd112:   rm_r2_ref = 20'd187559;
      7'd113:   rm_r2_ref = 20'd189512;
      7'd114:   rm_r2_ref = 20'd191466;
      7'd115:   rm_r2_ref = 20'd193419;
      7'd116:   rm_r2_ref = 20'd195372;
      7'd117:   rm_r2_ref = 20'd197325;
      7'd118:   rm_r2_ref = 20'd199350;
      7'd119:   rm_r2_ref = 20'd201658;
      7'd120:   rm_r2_ref = 20'd203967;
      7'd121:   rm_r2_ref = 20'd206275;
      7'd122:   rm_r2_ref = 20'd208591;
      7'd123:   rm_r2_ref = 20'd210908;
      7'd124:   rm_r2_ref = 20'd213225;
      7'd125:   rm_r2_ref = 20'd215542;
      7'd126:   rm_r2_ref = 20'd217859;
      7'd127:   rm_r2_ref = 20'd220176;
      default:  rm_r2_ref = '0;
    endcase
  endfunction

  // -------------------------------------------------------------------------
  // Slope of R2 against R1 to the next bin, index 16 * node + temperature
  // -------------------------------------------------------------------------
  function automatic logic signed [R2_SLOPE_W-1:0] rm_r2_per_r1(input logic [INDEX_W-1:0] index);
    case (index)
      7'd0:     rm_r2_per_r1 = 24'sd44969;
      7'd1:     rm_r2_per_r1 = 24'sd44988;
      7'd2:     rm_r2_per_r1 = 24'sd44969;
      7'd3:     rm_r2_per_r1 = 24'sd44956;
      7'd4:     rm_r2_per_r1 = 24'sd44969;
      7'd5:     rm_r2_per_r1 = 24'sd45606;
      7'd6:     rm_r2_per_r1 = 24'sd47577;
      7'd7:     rm_r2_per_r1 = 24'sd47609;
      7'd8:     rm_r2_per_r1 = 24'sd47609;
      7'd9:     rm_r2_per_r1 = 24'sd47090;
      7'd10:    rm_r2_per_r1 = 24'sd47046;
      7'd11:    rm_r2_per_r1 = 24'sd47041;
      7'd12:    rm_r2_per_r1 = 24'sd47046;
      7'd13:    rm_r2_per_r1 = 24'sd47028;
      7'd14:    rm_r2_per_r1 = 24'sd47059;
      7'd15:    rm_r2_per_r1 = 24'sd47059;
      7'd16:    rm_r2_per_r1 = 24'sd47898;
      7'd17:    rm_r2_per_r1 = 24'sd47898;
      7'd18:    rm_r2_per_r1 = 24'sd47913;
      7'd19:    rm_r2_per_r1 = 24'sd47898;
      7'd20:    rm_r2_per_r1 = 24'sd47898;
      7'd21:    rm_r2_per_r1 = 24'sd48300;
      7'd22:    rm_r2_per_r1 = 24'sd49861;
      7'd23:    rm_r2_per_r1 = 24'sd49847;
      7'd24:    rm_r2_per_r1 = 24'sd49880;
      7'd25:    rm_r2_per_r1 = 24'sd50154;
      7'd26:    rm_r2_per_r1 = 24'sd50182;
      7'd27:    rm_r2_per_r1 = 24'sd50201;
      7'd28:    rm_r2_per_r1 = 24'sd50196;
      7'd29:    rm_r2_per_r1 = 24'sd50182;
      7'd30:    rm_r2_per_r1 = 24'sd50196;
      7'd31:    rm_r2_per_r1 = 24'sd50196;
      7'd32:    rm_r2_per_r1 = 24'sd49873;
      7'd33:    rm_r2_per_r1 = 24'sd49893;
      7'd34:    rm_r2_per_r1 = 24'sd49908;
      7'd35:    rm_r2_per_r1 = 24'sd49893;
      7'd36:    rm_r2_per_r1 = 24'sd49893;
      7'd37:    rm_r2_per_r1 = 24'sd50036;
      7'd38:    rm_r2_per_r1 = 24'sd51156;
      7'd39:    rm_r2_per_r1 = 24'sd51191;
      7'd40:    rm_r2_per_r1 = 24'sd51156;
      7'd41:    rm_r2_per_r1 = 24'sd52482;
      7'd42:    rm_r2_per_r1 = 24'sd52611;
      7'd43:    rm_r2_per_r1 = 24'sd52627;
      7'd44:    rm_r2_per_r1 = 24'sd52611;
      7'd45:    rm_r2_per_r1 = 24'sd52627;
      7'd46:    rm_r2_per_r1 = 24'sd52608;
      7'd47:    rm_r2_per_r1 = 24'sd52608;
      7'd48:    rm_r2_per_r1 = 24'sd44036;
      7'd49:    rm_r2_per_r1 = 24'sd44017;
      7'd50:    rm_r2_per_r1 = 24'sd44036;
      7'd51:    rm_r2_per_r1 = 24'sd44036;
      7'd52:    rm_r2_per_r1 = 24'sd44036;
      7'd53:    rm_r2_per_r1 = 24'sd44297;
      7'd54:    rm_r2_per_r1 = 24'sd45978;
      7'd55:    rm_r2_per_r1 = 24'sd46009;
      7'd56:    rm_r2_per_r1 = 24'sd45990;
      7'd57:    rm_r2_per_r1 = 24'sd47461;
      7'd58:    rm_r2_per_r1 = 24'sd47635;
      7'd59:    rm_r2_per_r1 = 24'sd47617;
      7'd60:    rm_r2_per_r1 = 24'sd47617;
      7'd61:    rm_r2_per_r1 = 24'sd47648;
      7'd62:    rm_r2_per_r1 = 24'sd47617;
      7'd63:    rm_r2_per_r1 = 24'sd47617;
      7'd64:    rm_r2_per_r1 = 24'sd41010;
      7'd65:    rm_r2_per_r1 = 24'sd41028;
      7'd66:    rm_r2_per_r1 = 24'sd41010;
      7'd67:    rm_r2_per_r1 = 24'sd41028;
      7'd68:    rm_r2_per_r1 = 24'sd41010;
      7'd69:    rm_r2_per_r1 = 24'sd41244;
      7'd70:    rm_r2_per_r1 = 24'sd43020;
      7'd71:    rm_r2_per_r1 = 24'sd43032;
      7'd72:    rm_r2_per_r1 = 24'sd43020;
      7'd73:    rm_r2_per_r1 = 24'sd45256;
      7'd74:    rm_r2_per_r1 = 24'sd45497;
      7'd75:    rm_r2_per_r1 = 24'sd45497;
      7'd76:    rm_r2_per_r1 = 24'sd45497;
      7'd77:    rm_r2_per_r1 = 24'sd45497;
      7'd78:    rm_r2_per_r1 = 24'sd45497;
      7'd79:    rm_r2_per_r1 = 24'sd45497;
      7'd80:    rm_r2_per_r1 = 24'sd39065;
      7'd81:    rm_r2_per_r1 = 24'sd39065;
      7'd82:    rm_r2_per_r1 = 24'sd39065;
      7'd83:    rm_r2_per_r1 = 24'sd39065;
      7'd84:    rm_r2_per_r1 = 24'sd39065;
      7'd85:    rm_r2_per_r1 = 24'sd39430;
      7'd86:    rm_r2_per_r1 = 24'sd41635;
      7'd87:    rm_r2_per_r1 = 24'sd41635;
      7'd88:    rm_r2_per_r1 = 24'sd41635;
      7'd89:    rm_r2_per_r1 = 24'sd43278;
      7'd90:    rm_r2_per_r1 = 24'sd43470;
      7'd91:    rm_r2_per_r1 = 24'sd43482;
      7'd92:    rm_r2_per_r1 = 24'sd43453;
      7'd93:    rm_r2_per_r1 = 24'sd43470;
      7'd94:    rm_r2_per_r1 = 24'sd43470;
      7'd95:    rm_r2_per_r1 = 24'sd43470;
      7'd96:    rm_r2_per_r1 = 24'sd34247;
      7'd97:    rm_r2_per_r1 = 24'sd34238;
      7'd98:    rm_r2_per_r1 = 24'sd34222;
      7'd99:    rm_r2_per_r1 = 24'sd34247;
      7'd100:   rm_r2_per_r1 = 24'sd34238;
      7'd101:   rm_r2_per_r1 = 24'sd34559;
      7'd102:   rm_r2_per_r1 = 24'sd37349;
      7'd103:   rm_r2_per_r1 = 24'sd37365;
      7'd104:   rm_r2_per_r1 = 24'sd37349;
      7'd105:   rm_r2_per_r1 = 24'sd39677;
      7'd106:   rm_r2_per_r1 = 24'sd39934;
      7'd107:   rm_r2_per_r1 = 24'sd39944;
      7'd108:   rm_r2_per_r1 = 24'sd39934;
      7'd109:   rm_r2_per_r1 = 24'sd39934;
      7'd110:   rm_r2_per_r1 = 24'sd39934;
      7'd111:   rm_r2_per_r1 = 24'sd39934;
      7'd112:   rm_r2_per_r1 = 24'sd31517;
      7'd113:   rm_r2_per_r1 = 24'sd31526;
      7'd114:   rm_r2_per_r1 = 24'sd31517;
      7'd115:   rm_r2_per_r1 = 24'sd31510;
      7'd116:   rm_r2_per_r1 = 24'sd31517;
      7'd117:   rm_r2_per_r1 = 24'sd32519;
      7'd118:   rm_r2_per_r1 = 24'sd36439;
      7'd119:   rm_r2_per_r1 = 24'sd36454;
      7'd120:   rm_r2_per_r1 = 24'sd36430;
      7'd121:   rm_r2_per_r1 = 24'sd36591;
      7'd122:   rm_r2_per_r1 = 24'sd36616;
      7'd123:   rm_r2_per_r1 = 24'sd36607;
      7'd124:   rm_r2_per_r1 = 24'sd36616;
      7'd125:   rm_r2_per_r1 = 24'sd36607;
      7'd126:   rm_r2_per_r1 = 24'sd36616;
      7'd127:   rm_r2_per_r1 = 24'sd36616;
      default:  rm_r2_per_r1 = '0;
    endcase
  endfunction

endpackage
