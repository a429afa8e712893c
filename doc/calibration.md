# railmeter calibration over process spread

## 1. Scheme

A part is identified by one calibration conversion at 1.20 V at an unknown temperature, which measures two ratios, R1 and R2. The temperature takes one degree of freedom, so the calibration observes one process coordinate, the distance of the measured point from the code curves, where each curve is the (R1, R2) track of one process code at 1.20 V over temperature. The kit's lv MOS, hv MOS and rppd vary independently, so the codes are clusters of a training population along that coordinate rather than points on the ss-tt-ff line. Each code carries its own tables, fitted over its member parts. The calibration picks the code whose curve passes nearest the measured point, and conversions then use that code, a temperature estimate interpolated between two bins, and a parabola of V against M = (C1 - C2)/C1 per bin. The controller description (section 3.3) gives the integer arithmetic.

## 2. Training population

The tables are generated from ring-channel simulations of the parts listed in the following table. Each part is simulated in one ngspice session at 1.08, 1.14, 1.20, 1.26 and 1.32 V and at 0, 28, 57 and 85 C (railmeter_analog with its kit-cell loads, 20 ps step cap, edges from 20 ns on, 4 reference and 6 ring periods of the divided clocks). Every part reads the netlists from one snapshot taken at the start of the sweep, with the extracted rings in place of the schematic ones when RING_NETLISTS=build/extracted is given.

| Part | Kit sections | Code |
|---|---|---|
| ss | mos_ss (lv, hv), res_wcs | 0 |
| mid_ss | parameter-wise mean of mos_tt and mos_ss, of res_typ and res_wcs | 1 |
| tt | mos_tt, res_typ | 2 |
| mid_ff | parameter-wise mean of mos_tt and mos_ff, of res_typ and res_bcs | 3 |
| ff | mos_ff, res_bcs | 4 |
| tt_res_wcs | mos_tt, res_wcs | 5 |
| tt_res_bcs | mos_tt, res_bcs | 6 |
| draw_1 to draw_10 | global draws of mos_tt_stat (lv, hv) and res_typ_stat | placed by the search, 0 to 7 |

A draw is a vector of the global parameters of the kit's statistical sections, each drawn once as gauss(nominal, relative sigma, 1), with lv, hv and rppd from separate fixed-seed streams (seed N, "railmeter-N-lv" and so on). The deck writes the vector as its own .param lines ahead of the kit's model files, so a part never depends on the simulator's random stream. The test draws use seeds 101 and 102 and the held-apart sweep seeds 201 to 208, so no draw that judges the tables is a training draw. The crossings and midway points are training anchors as well as test parts, and their figures are checks of the fit, not of generalisation.

`make -j3 population RING_NETLISTS=build/extracted` runs the sweep and `make tables RING_NETLISTS=build/extracted` generates rtl/rm_tables_pkg.sv from it.

## 3. Codes

The seven anchor parts fix codes 0 to 6, so the kit's ss, tt and ff keep codes 0, 2 and 4. Each draw is placed in the code that the calibration's own search returns for it most often over the training temperatures at 1.20 V (a tie goes to the code nearest 2), and each code's tables are then refitted to the mean ratios of its members. After the first placement, code 7 starts from the draw that lies farthest from its code and takes every draw nearer to it from then on. Four rounds of placing and refitting are run. If code 7 then takes ss, tt or ff off its own code at 0 or 85 C, it is dropped and the codes are fitted again without it.

The generator refuses tables in which ss, tt or ff calibrates to any code other than 0, 2 or 4 at 0 or 85 C. It also prints, for every anchor, at how many of the 86 one-degree steps from 0 to 85 C (ratios interpolated in temperature) its calibration picks another code.

## 4. Temperature bins

Sixteen temperature bins span -30 to 115 C, 9.06 C apart, with centres from -25.5 to 110.5 C. A part that lies off its code's mean reads a biased temperature, and the bins past 0 and 85 C keep that estimate from clamping. Within 0 to 85 C a member's ratios are interpolated linearly in temperature. Past the grid each member's ratios continue along its end segments, so the outer bins are a linear regression over the code's members.

A conversion evaluates every bin of its code and the residual of R1 against the bin's R1 line at the bin's own V. The residual falls with the bin, so the part lies between the last bin with a positive residual and the first with a zero or negative one, and V is interpolated linearly between those two bins at the residual's zero. Without the interpolation the bin width alone moved the tt error by 16 mV peak to peak over temperature (schematic, training sweep), and with it by 5 mV.

## 5. Calibration search

The calibration compares the measured (R1, R2) with the 16 table points of every code, codes outer and temperature bins inner, with the first point winning a tie. The distance has a term along the code curves and one across them:

distance = (|R1 - R1ref| << R1_WEIGHT) + (|Q - Qref| << CROSS_WEIGHT), with Q = R2 - (TILT * R1) >> 4.

TILT is the median slope of R2 against R1 along the code curves in sixteenths, so Q hardly moves along a curve and the cross term measures the process coordinate. TILT is a 4-bit constant, so the search needs shifts and adds only and takes one clock cycle a point. R1_WEIGHT and CROSS_WEIGHT are both 0, so the two terms weigh alike. A cross weight of 3 was used first, so that a step along a curve between two table points could not outweigh the distance between two curves, but under mismatch it sent samples of the fast corner trimmed at 60 to 85 C to code 3 and a fine error of 43 mV, where equal weights read 31 mV with no change on the training and test parts (design note on the fine error under mismatch). With the code found, the calibration runs the conversion's own bin choice and returns offset = 19661 - code, so a conversion of the calibration's own counts returns exactly 19661. The fast window's counts enter as C << 9 and the fine window's as C << 6, both with 16 fraction bits, so one fast count is eight fine counts.

## 6. Conversion

The registered process code is limited to the codes in use (PROC_USED - 1 when larger). For each bin the controller computes V_t = intercept + slope * M + curve * M^2 and the R1 residual, and then interpolates as in section 4. The parabola takes the bow of V against M, about 7 mV at both supply ends for a straight line, out of the error. The multiplier takes twelve bits per cycle, so one bin takes 12 cycles, and the interpolation takes one 14-step division and one multiplication. A fast conversion takes 338 cycles of clk from enable to done and a fast calibration 466 (RTL bench, reference period 12.5 ns), against about 251 and 891 for the corner-table controller.

## 7. Error budget

The contributions in the following table are measured, worst case over 1.08 to 1.32 V and 0 to 85 C after one trim at 1.20 V, on the extracted rings through the bit-exact arithmetic (rings before R2 was lengthened; the figures of section 8 are on the present rings).

| Contribution | Fine window | Fast window |
|---|---|---|
| parabola residual within a bin (generator) | 0.25 mV | 0.25 mV |
| temperature interpolation, part in its own code (tt, trims every 3 C) | 5 mV | 6 mV |
| spread of dM/dT within a code (code 2 draws, trims every 3 C) | 5 to 13 mV | 6 to 15 mV |
| placement between two codes (tt_res_bcs, draw_205) | up to 28 mV | up to 30 mV |
| quantisation of the conversion | 1 mV | 8 mV |
| quantisation of the trim | 1 mV fine, 8 mV fast | 1 mV fine, 8 mV fast |
| mismatch and jitter | not measured | not measured |

The terms do not add: the worst figures below include all of them except mismatch and jitter. Placement is the largest term. Where the cross distance between two code curves is smaller than the cross spread of their members, a part can calibrate to either code, depending on the trim temperature, and is then converted with that code's dM/dT. Mismatch and jitter are not in the own rows because the model bench, which adds them, is not built. The fine row therefore has no measured margin for them.

## 8. Verification

The project's own rows "Own rows: process spread" in the sign-off configuration run `python3 benches/population.py --rings build/extracted`. It simulates the test parts (two stored draws, both passive crossings and both midway points) at 1.08, 1.20 and 1.32 V and 0 and 85 C, trims each at 1.20 V at 0 C and again at 85 C, and converts every point through the bit-exact arithmetic with fixed-seed counter phases. It reports three figures: fine conversions after a fine trim, fast conversions after a fine trim, and fast conversions after a fast trim, which is how the whole-circuit row trims. The rows hold them to 30, 50 and 50 mV. `make held-apart RING_NETLISTS=build/extracted` simulates eight further draws at 1.08, 1.20 and 1.32 V and 0, 42.5 and 85 C, and trims at all three temperatures.

The figures of the committed tables are given in the following table. They come from the extracted rings of the sign-off configuration (R2 lengthened), with tables from a sweep of the seven anchors and draws 1 to 10, through the model arithmetic with counter quantisation.

| Parts | Fine | Fast | Fast trim | Run |
|---|---|---|---|---|
| test draws 101, 102 | 18.5 mV | 18.6 mV | 22.6 mV | test parts of the population bench, evaluated by `benches/population.py --sweep` |
| crossings (training anchors) | 5.2 mV | 5.2 mV | 4.0 mV | same |
| midway points (training anchors) | 22.0 mV | 21.1 mV | 22.6 mV | same |
| ss, tt, ff decks | 24.3 mV (ff) | 25.3 mV | 24.2 mV | training sweep |
| training and test parts, trims every 3 C | 23.9 mV | 25.4 mV | 26.4 mV | training sweep, periods interpolated in temperature |

Fast calibrations at 1.20 V at 0 and 85 C return codes 0, 2 and 4 for the ss, tt and ff decks with 16 random phase pairs each. The ff deck shares code 4 with a fast training draw, which costs it most of its margin; ss and tt read 1.2 and 4.5 mV. The held-apart sweep (`make -j3 held-apart RING_NETLISTS=build/extracted`, eight draws, seeds 201 to 208, at 1.08, 1.20 and 1.32 V and 0, 42.5 and 85 C, trims at all three temperatures) read at most 15.7 mV fine (draw 201), 15.8 mV fast and 13.1 mV fast after a fast trim on the present rings. On the rings before R2 was lengthened, with the tables of that time, it had read 24.9 mV fine.

## 9. Attempts

The scheme was reached in three recorded attempts, each measured by benches/population.py on the same test parts. The first two were measured on the schematic rings and the third on both the schematic and the extracted rings.

| Attempt | Scheme | Draws, fine / fast | Crossings, fine / fast | Midway, fine / fast | Corners, fine |
|---|---|---|---|---|---|
| 1 | corner tables of the first landing: five process bins from the ss, tt and ff sweeps, eight bins over 0 to 85 C, squared-distance search | 51.7 / 49.8 mV | 70.9 / 71.7 mV | 18.8 / 20.0 mV | 18.4 mV |
| 2 | seven anchors and six draws in eight codes, nearest-point L1 search, sixteen bins, a straight line per bin | 16.6 / 17.6 mV | 10.7 / 12.3 mV | 24.4 / 26.2 mV | 27.7 mV |
| 3, schematic | search across the code curves, interpolated bins, a parabola per bin, code 7 a free cluster, 19 training parts | 18.7 / 18.7 mV | 8.4 / 9.9 mV | 18.2 / 16.3 mV | 26.5 mV |
| 3, extracted | the same on the present drawn rings, 17 training parts | 18.5 / 18.6 mV | 5.2 / 5.2 mV | 22.0 / 21.1 mV | 24.3 mV |

Attempt 1 missed both rows, and its calibration moved the code with the trim temperature. Attempt 2 met them on the test parts, but trims at every 3 C (periods interpolated between grid temperatures) reached 42 mV on a training part, from the nearest-point search, the bin sawtooth and the bow of V against M, which attempt 3 removes in turn. With attempt 3 on the present rings the same check reads at most 23.9 mV fine and 26.4 mV after a fast trim. The third attempt is the committed scheme. A change in the rings that would lower the part-to-part spread of dM/dT (for example another split of R1's stage delay between rppd and MOS) was not studied, so the placement term stays the largest.
