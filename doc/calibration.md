# railmeter calibration over process spread

## 1. Scheme

A part is identified by one calibration conversion with the rail at 1.20 V, at any temperature from 0 to 85 C. The conversion measures two ratios, R1 = C1/N and R2 = C2/N, the counts of rings R1 and R2 over a window of N reference periods. The temperature is unknown and takes one degree of freedom of the pair, so the calibration observes one process coordinate: where the measured point lies across a family of node curves. A node curve is the (R1, R2) track at 1.20 V over temperature of one tabulated process point.

Eight nodes are tabulated in order along that coordinate. The kit's ss, tt and ff decks fix three of them, and the other five are fitted over a training population of process points (section 6). The calibration returns the coordinate in quarters of a node and an offset. Every later conversion blends the tables of the two nodes on either side of the stored coordinate by its fraction, so a small shift of the measured point makes a small change of the reading, not a jump to another table.

The integer arithmetic is given in the controller description, section 3.3. model/rm_arith.py repeats it bit for bit, and tables/rm_tables.py generates the tables into rtl/rm_tables_pkg.sv.

## 2. Process coordinate

### 2.1 Node curves and the cross distance

For each of its 16 temperature bins t (section 6.2), node n carries R1ref[n][t] and R2ref[n][t], its R1 and R2 at 1.20 V at the bin centre, and R2slope[n][t], the slope of R2 against R1 from bin t to bin t + 1. The node curve runs straight between these 16 points and continues along its first and last segments beyond them. R1ref rises from bin to bin at every node; the generator refuses tables in which it does not.

The cross distance of a measured point (R1, R2) from node n is the gap

g_n = R2 - R2ref[n][k] - R2slope[n][k] * (R1 - R1ref[n][k])

where k is the segment of the node curve that holds R1, the last bin from 0 to 14 with R1ref[n][k] <= R1, or bin 0 when R1 lies below the curve's first point. The gap is R2 less the node curve's R2 at the same R1, so a point on a node's curve has a gap of zero to it at any temperature, to within the rounding of the product. The nodes are ordered so that the gap falls from node to node: a point lies above the curves of the nodes below it and below the curves of the nodes above it.

### 2.2 Nodes

The coordinate of a node is its index less 2. The nodes are listed in the following table.

| Node | Coordinate | Position | Tabulated part |
|---|---|---|---|
| 0 | -2 | 0 | fitted, below ss |
| 1 | -1 | 4 | fitted, below ss |
| 2 | 0 | 8 | ss: mos_ss (lv, hv), res_wcs |
| 3 | +1 | 12 | fitted |
| 4 | +2 | 16 | tt: mos_tt (lv, hv), res_typ |
| 5 | +3 | 20 | fitted |
| 6 | +4 | 24 | ff: mos_ff (lv, hv), res_bcs |
| 7 | +5 | 28 | fitted, past ff |

Two nodes lie below ss and one past ff, so a part slower than ss or faster than ff still lies between two nodes.

### 2.3 Position format

The position is a 5-bit word {node[2:0], fraction[1:0]}. The integer part is the node index, which is the coordinate in offset binary with a bias of 2. The fraction counts quarters of a node from the lower node towards the next. The position is therefore 4 * node + fraction, from 0 to 28, and the coordinate is position / 4 - 2, from -2.00 to +5.00 in steps of 0.25. ss, tt and ff sit at positions 8, 16 and 24.

The largest position is 28 (node 7 with no fraction). A proc_code of 29 to 31 is registered as 28.

The rounded coordinate of a position is ((position + 2) >> 2) - 2, a half rounding up. In the calibration word this is node + code[11] - 2. The generator's anchor check (section 6.5) and the calibrate bench compare this figure with 0, 2 and 4.

## 3. Calibration

### 3.1 Search

A calibration (cal = 1) ignores proc_code and offset. Its counts enter as ratios with 13 fraction bits: the fast window's as C << 6 and the fine window's as C << 3, so one fast count weighs as eight fine counts.

The nodes are taken in order from node 0. For each node the segment k that holds R1 is found by four probes of 8, 4, 2 and 1 bins, and g_n is formed with one multiplication. The search stops at the first node whose gap is zero or negative.

- If that node is node 0, the position is 0. The point lies below node 0 when g_0 is negative, and status bit 0 is then set.
- Otherwise node n - 1 and node n bracket the point, and the position is 4 (n - 1) + q, with q = round(4 g_(n-1) / (g_(n-1) - g_n)) quarters, a half rounding up. q is found by comparing 8 g_(n-1) with 1, 3, 5 and 7 times the span g_(n-1) - g_n, so the search needs only shifts and adds beyond the one multiplication of each gap. A q of 4 puts the point on node n.
- If no gap is zero or negative, the point lies past node 7. The position is 28 and status bit 0 is set.

### 3.2 Offset

With the position found, the calibration runs the conversion's own node blend, bin choice and interpolation (section 4) on its own counts and rounds the result to a raw code. The offset is the distance from 19661 (1.20 V) to that raw code in steps of 16 code LSBs, rounded to the nearest step with a half rounding up:

offset = (19661 - raw + 8) >> 4

It is held to -512 to +511 steps, and status bit 0 is set when it was held. A later conversion of the same counts with the stored word returns raw + 16 * offset, which lies within 8 LSBs (half a step) of 19661 unless the offset was held.

### 3.3 Calibration word

A calibration returns one 15-bit word on the code bus. The system stores it as it comes and feeds its upper 5 bits back as proc_code and its lower 10 bits as offset. Its fields are listed in the following table.

| Bits | Field | Format | Range |
|---|---|---|---|
| 14:12 | node, the integer part of the coordinate | 3 bits, offset binary (coordinate + 2) | 0 to 7 (coordinate -2 to +5) |
| 11:10 | fraction | 2 bits, quarters of a node | 0 to 3 (node 7: 0 only) |
| 9:0 | offset | 10 bits, two's complement, steps of 16 code LSBs | -512 to +511 steps |

One offset step is 16 LSBs of 2^-14 V, 0.977 mV, and the rounding of the trim is at most half a step, 8 LSBs or 0.488 mV. The offset reaches -8192 to +8176 LSBs, -500.000 to +499.023 mV. The architecture (section 2) asks for at least plus or minus 250 mV.

## 4. Conversion

A conversion (cal = 0) registers proc_code, held to 28, and offset. The position gives the lower node (position >> 2), the upper node (one more; node 7 alone when the lower node is 7) and the fraction f in quarters.

For each temperature bin t, the five conversion fields of the two nodes (slope, curve, intercept, R1ref and R1slope) are blended as

F = F_low + (((F_high - F_low) * f) >> 2)

by shifts and adds. The coefficients are blended, not the voltages. R2ref and R2slope serve the calibration search only.

With the blended fields the bin gives V_t = intercept + slope * M + curve * M^2, with M = (C1 - C2)/C1, and the R1 residual e_t = R1 - (R1ref + R1slope * (V_t - 1.20 V)). The residual falls with the bin, so the part lies between the last bin with a positive residual and the first with a zero or negative one. V is interpolated linearly between those two bins at the residual's zero. V_0 is taken alone when e_0 is already zero or negative, and V_15 when no residual is.

The raw code is V rounded to one code LSB. The conversion returns raw + 16 * offset, held to 1 to 32767, with status bit 1 when it was held. Code 0 is kept for a time-out.

## 5. Status output

The 3-bit status is valid with done and is 0 while enable is low. Its bits are listed in the following table.

| Bit | Set when | Code returned |
|---|---|---|
| 0, calibration held | in a calibration, when the offset was held at -512 or +511 steps, when the point lies below node 0 (g_0 negative, position held at 0), or when it lies past node 7 (no gap zero or negative, position 28) | the calibration word, with the held field |
| 1, code held | in a conversion, when raw + 16 * offset lay below 1 or above 32767 | 1 or 32767 |
| 2, time-out | when the started or stopped flags of the three ring domains have not all arrived by the time the 4095-cycle timer runs out, for example because a ring never started | 0 |

Bit 0 comes only from a calibration and bit 1 only from a conversion. A time-out ends the conversion before the arithmetic, so bit 2 comes alone. A calibration held at a limit still returns its word. The bench-side store of the controller's co-simulation wrapper stores it as it came and leaves its contents unchanged after a time-out (controller description, section 5.2).

## 6. Tables

### 6.1 Training population

The tables are generated from ring-channel periods of the parts in the following table. Only ss, tt and ff are tabulated. Every other part is a training member: it has no entry of its own, but it shapes the fitted nodes near its coordinate (section 6.3).

| Part | Kit sections or source | Supply by temperature grid | Role |
|---|---|---|---|
| ss, tt, ff | corner sections, as in section 2.2 | 1.08, 1.14, 1.20, 1.26, 1.32 V by 0, 28, 57, 85 C | pin nodes 2, 4 and 6 |
| tt_res_wcs, tt_res_bcs (passive crossings) | mos_tt with res_wcs or res_bcs | same | member |
| ss_res_typ, ff_res_typ | mos_ss or mos_ff with res_typ | same | member |
| mid_ss_res_bcs, mid_ff_res_wcs | parameter-wise mean of the tt and ss (or ff) MOS sections, with res_bcs (or res_wcs) | same | member |
| lv_ss_hv_tt_res_bcs, lv_tt_hv_ss_res_bcs, lv_ff_hv_tt_res_wcs, lv_tt_hv_ff_res_wcs (flavour crossings) | the lv and hv MOS corners taken apart, one at ss or ff and the other at tt, with the rppd corner opposite to the MOS corner | same | member |
| mid_ss, mid_ff (midway points) | parameter-wise mean of the tt sections and the ss or ff sections | same | member |
| draw_1 to draw_10 | global draws of mos_tt_stat (lv, hv) and res_typ_stat | same | member |
| tt_sample_9 to 24, ss_cold_sample_9 to 24, ff_hot_sample_9 to 24 | mismatch samples 9 to 24 of signoff's default seed at the tt, ss_cold and ff_hot corners, ring tables of the model bench on the extracted rings | 1.08, 1.20, 1.32 V by 0, 27, 85 C | member |

A global draw is a vector of the global parameters of the kit's statistical sections, each drawn once as its nominal value times (1 + relative sigma * z), with lv, hv and rppd from separate seeded streams ("railmeter-SEED-lv" and so on). The deck writes the vector as its own .param lines ahead of the kit's model files. The test draws 101 and 102, the held-apart draws 201 to 208 and the corner crossings ss_res_bcs and ff_res_wcs (each MOS corner with the opposite rppd corner) are not training parts.

The rppd corner moves R1 against the MOS corner by about two nodes along the coordinate, so the corner crossings calibrate near the end nodes. The rppd and flavour members reach past both end nodes (lv_tt_hv_ss_res_bcs at -2.05, lv_tt_hv_ff_res_wcs at +5.06), so nodes 0, 1 and 7 follow parts that lie there rather than the straight line of the nodes inside (design note on the corner crossings). The lv and hv MOS parameters are drawn from streams of their own in the global draws too.

The sweep parts come from `make -j3 population RING_NETLISTS=build/extracted` (one ngspice session per part, all parts reading the netlists from one snapshot). The mismatch samples come from `make ring-spread`, which leaves their ring tables in build/spread/CORNER. The committed tables were generated by

`python3 tables/rm_tables.py --out rtl/rm_tables_pkg.sv build/population/training_extracted.csv --members` followed by the ring tables of samples 9 to 24 of each corner under build/spread/CORNER

which `make tables RING_NETLISTS=build/extracted` runs (TABLE_MEMBERS in mk/population.mk). Samples 1 to 8 are the ones that the sign-off rows with mismatch judge, so they are left out of the fit. With TABLE_MEMBERS set empty, `make tables` fits over the sweep parts alone. The package banner names every input with a digest and lists 70 members: 22 sweep parts and 48 mismatch samples.

A member on another supply grid is taken onto tt's five supplies along the parabola through its three nearest supply points.

### 6.2 Temperature bins

Sixteen temperature bins span -30 to 115 C, 9.0625 C apart, with centres from -25.47 to 110.47 C. A part's ratios at a bin centre are interpolated linearly in temperature between its grid temperatures, and beyond its grid they continue along its end segments. A part that lies off its node reads a biased temperature, and the bins past 0 and 85 C keep that estimate from clamping.

### 6.3 Node fit

A part's column is its R1 and R2 at every supply of tt's grid at every bin centre. Each node's column is a weighted sum of the parts' columns, and the bin fits of section 6.4 are made on that column.

The anchors fix their nodes: node 2 is ss's column, node 4 tt's and node 6 ff's. The free nodes 0, 1, 3, 5 and 7 are the least-squares solution of two sets of conditions:

- Each member, at its position at each trim temperature from 0 to 85 C in 5 C steps, equals the blend of the two nodes on either side of it by its fraction (hat weights). Each of a member's 18 positions carries a weight of 1/18, so each member weighs 1 in all. A position beyond an end node is taken at that node.
- The second difference of the columns from node to node, at nodes 1 to 6, is kept small with a weight of 0.1 against one member. This keeps a node that members reach only sparsely along the line of its neighbours, and is light enough for the end nodes to follow the members past ss and ff (with a weight of 1, ss_res_bcs read -12.6 mV and tt_res_bcs +32.6 mV fine, against -6.6 and +28.0 mV with 0.1, population arithmetic on the extracted sweeps).

A member's position is the calibration's cross coordinate in real numbers. Its point at 1.20 V is found at each trim temperature from its own grid (linear in supply and temperature), its gaps to the node curves of the present fit are taken (curves straight between bin centres and continued along their end segments), and the position is the fraction between the two nodes that bracket it, continued linearly past the end nodes. The position is not rounded to quarters.

The first fit has no members, so its free nodes follow from the second-difference condition alone. Members are then placed and the nodes refitted, four times in all, and the members are placed once more on the final fit. These final positions are the ones printed.

### 6.4 Bin fits and quantisation

In each node's column and each bin, over the supply points:

- V is fitted against M = (R1 - R2)/R1 by a least-squares parabola (a line below four supply points), which gives intercept, slope and curve.
- R1 is fitted against V by a least-squares line. R1ref is that line at 1.20 V and R1slope its slope.
- R2ref is R2 interpolated linearly in supply at 1.20 V.

Each value is then rounded to its format (controller description, section 3.4). R2slope is taken from the rounded R1ref and R2ref of a bin and the next; the last bin takes the slope of the segment from bin 14 to 15. The table ROM holds 8 nodes by 16 bins, indexed 16 * node + bin.

### 6.5 Refusals

The generator writes no package and exits with status 1 when any of the following holds. It names up to six of the problems found.

- **Anchor off its node.** For ss, tt and ff, at every one-degree step from 0 to 85 C (86 steps), R1 and R2 at 1.20 V are taken from the part's own sweep, interpolated linearly in temperature. For both windows (N = 128 and 1024) each count N * R is taken both rounded down and rounded up, and every pair is calibrated through the bit-exact search on the quantised tables. The tables are refused if the rounded coordinate of any of these calibrations is not 0, 2 or 4 for ss, tt or ff.
- **Node order changes with temperature.** At every one-degree step from 0 to 85 C, each node's point on its quantised curve (R1ref and R2ref interpolated between bin centres and rounded) must lie below the next node's curve, a negative gap. The tables are refused if a gap is zero or positive for any node from 0 to 6 at any step.
- **Node order in the fit.** The placement of a member refuses the fit when two neighbouring nodes are not in order along the coordinate at the member's point.
- **Table values.** R1 at 1.20 V must rise from bin to bin at every node, and every value must fit its format. The most negative value of a signed field is kept out.
- **Input.** An anchor without a sweep, a grid that lacks a point, has fewer than three supplies or two temperatures, or does not span 1.20 V and 0 to 85 C, a period that is not positive or not finite, a point given twice, a member named twice, or a member folder without sample ring tables.

Two refusal cases of the generator's own tests are stored in tests/cases/: population_order_changes.csv, in which ss rises past tt near 42 C, and population_anchor_off_node.csv, in which tt lies 0.001 above ss in R2, less than one count of the fast window.

### 6.6 Printed figures

The generator prints the worst residual of the V(M) fits in mV and of the R1(V) fits, the range of slopes, R2 at 1.20 V of every node in bin 5, every member's coordinate (mean and range over its trim temperatures), and the coordinates to which ss, tt and ff calibrate at 0, 42 and 85 C. The package banner lists the part pinned at each node and every member's coordinate.

The committed tables place their members as follows (package banner of rtl/rm_tables_pkg.sv, `make tables RING_NETLISTS=build/extracted`; ranges over the trim temperatures):

| Members | Count | Coordinate |
|---|---|---|
| mismatch samples of ss_cold | 16 | -0.39 to +0.40 |
| mismatch samples of tt | 16 | +1.61 to +2.40 |
| mismatch samples of ff_hot | 16 | +3.63 to +4.12 |
| global draws 1 to 10 | 10 | -0.27 to +3.66 |
| passive crossings of tt | 2 | +0.79 to +2.93 |
| midway points | 2 | +0.90 to +3.11 |
| ss_res_typ, mid_ss_res_bcs | 2 | -0.83 to -0.21 |
| ff_res_typ, mid_ff_res_wcs | 2 | +3.81 to +4.32 |
| lv_tt_hv_ss_res_bcs, lv_tt_hv_ff_res_wcs | 2 | -2.06 to -2.04, +5.06 to +5.07 |
| lv_ff_hv_tt_res_wcs, lv_ss_hv_tt_res_bcs | 2 | +1.47 to +1.79, +2.57 to +2.84 |

The coordinate follows the hv corner more than the lv one: hv at ss or ff with lv at tt lies past the end nodes, while lv at ss or ff with hv at tt stays between the midway points. The mismatch of one corner spreads its samples over about 0.8 of a node, less than the step from ss to the midway point. draw_4 moves by 0.49 of a node between trims at 0 and 85 C (-0.27 to +0.22) and tt_res_bcs by 0.42 (+0.79 to +1.21).

The same run printed a worst V(M) fit residual of +0.257 mV (node 2, bin 6) and a worst R1(V) residual of +0.00588 (node 6, bin 15), slopes from -0.6666 to -0.3698 V per unit M, and ss, tt and ff at coordinates 0, 2 and 4 when trimmed at 0, 42 and 85 C.

## 7. Model-level Monte Carlo

### 7.1 Ring spreads

model/ring_spread.csv holds the relative standard deviation of each ring's divided period (reference, R1 and R2) under mismatch. It has one row per corner (tt, ss_cold, ff_hot), supply (1.08, 1.20 and 1.32 V) and temperature (0, 27 and 85 C). `make ring-spread` writes it with model/rm_spread.py from 24 mismatch samples per corner, samples 1 to 24 of signoff's default seed, each a model-bench run of the extracted rings. The generator refuses a corner whose sample count differs from the one asked, and samples whose ring tables name other ring netlists than the others. Each ring table of the model bench records a SHA-256 digest of each ring's subcircuit in the netlist that it simulated (comment and blank lines dropped, white space folded); the spread file records them, and the model bench refuses a spread file whose digests differ from those of the rings it simulates, so a changed ring needs `make ring-spread` before the three-sigma row can run. The corner's run without mismatch inside `make ring-spread` reads the old file and refuses it once the rings have changed; the target then goes on, and the generator's count of samples decides.

In the committed file:

- the three spreads fall as the supply rises, and from 0 to 85 C, at every corner;
- R2's spread is larger than R1's at every corner, supply and temperature;
- the reference's spread is 1.9 to 2.4 times smaller than R1's.

At 1.20 V and 27 C the committed file holds (relative standard deviation of the divided period, 24 samples):

| Corner | reference | R1 | R2 |
|---|---|---|---|
| tt | 0.20% | 0.43% | 0.85% |
| ss_cold | 0.21% | 0.44% | 0.96% |
| ff_hot | 0.19% | 0.41% | 0.77% |

R1's spread runs from 0.36% (ss_cold, 1.32 V, 85 C) to 0.53% (tt, 1.08 V, 0 C), R2's from 0.61% to 1.34%. Before R1's resize, the file of the 0.30/0.60 um inverters held 1.36 / 1.47 / 1.21% for R1 and 1.00 / 1.07 / 0.94% for R2 at 1.20 V and 27 C (design note on the ring resize).

Between its grid points the spread is interpolated bilinearly in supply and temperature. Beyond the grid it is held at the grid's edge.

### 7.2 Draws

The model bench runs the Monte Carlo on each corner's run without mismatch. A run whose header loads the kit's mismatch sections skips it. The periods of that run, simulated at nine points, are interpolated in frequency (quadratic in supply, then in temperature) onto the Monte Carlo grid:

| Item | Value |
|---|---|
| draws | 1000 |
| seed of the ring shifts | 7 |
| seed of each draw's counter phases | 7 * 100003 + draw index |
| supplies | 1.08 to 1.32 V in 40 mV steps (7) |
| temperatures | 0 to 85 C in 10.625 C steps (9) |
| trims | fine window, 1.20 V, at 0, 21.25, 42.5, 63.75 and 85 C |
| conversions | every supply and temperature after each trim, fine and fast windows, with the run's jitter estimate |

A draw takes one standard normal variate z for each of the three rings and scales that ring's period at every point by (1 + s * z), where s is the ring's spread at that supply and temperature. A ring thus keeps the sign and the size in sigmas of its shift over supply and temperature, while the size in periods follows the simulated spread. The draw then runs the model's own trims and conversions through the bit-exact arithmetic, and its figure is its worst fine-window error magnitude over every trim and point.

### 7.3 Three-sigma figure

The bench prints mc_draws, the mean and largest of the 1000 figures, and fine_err_3sigma_mv. That last figure is the 0.99865 quantile of the 1000 figures (one-sided 3 sigma of a normal), taken linearly between order statistics, which places it between the third-largest and second-largest draw. The row model_fine_error_3sigma holds it to 30 mV at tt, ss_cold and ff_hot.

The model bench read, over 1000 draws, 3 sigma 4.58 / 10.01 / 14.15 mV and largest 5.35 / 13.73 / 14.23 mV at tt / ss_cold / ff_hot (clean-clone CI run of commit fcb86aa, extracted rings, tables whose members reach the corner crossings; the same figures from `signoff sim signoff/railmeter.toml model --corner C --samples 8` with those tables). On the tables before them (commit fb73838) it read 6.11 / 8.93 / 11.03 mV. Before R1's resize it read 35.31 / 27.69 / 43.03 mV at three sigma (clean-clone CI run of commit 955a5d8), missed at tt and ff_hot.

The spreads come from samples 1 to 24, of which samples 9 to 24 are also training members of the committed tables (section 6.1); the draws themselves are the Monte Carlo's own.

## 8. Error terms and verification

### 8.1 Error terms

The terms of the error after one trim at 1.20 V are listed in the following table. Only the trim rounding is fixed by the code; the other figures come from runs.

| Term | Cause | Figure |
|---|---|---|
| fit within a bin | one parabola of V against M and one R1 line per node and bin | +0.257 mV worst (node 2, bin 6; `make tables` of the committed tables) |
| temperature interpolation | straight line between two bins at the residual's zero | not measured on the present tables; the trims of the rows are at 0, 42 and 85 C and, in the model bench, every 5 C |
| process between nodes | a member's dM/dT differs from the blend of its two nodes; the position is rounded to a quarter of a node | 27.96 mV (tt_res_bcs, population bench, clean-clone CI run of commit fcb86aa); 11.28 mV (draw_201, held-apart sweep with the same tables); both parts drift along the coordinate with the trim temperature |
| quantisation of the conversion | counts of the window | the quantisation-free run reads 0.88 / 1.11 / 2.18 mV against 0.95 / 1.78 / 2.39 mV bit-exact without mismatch or jitter at ss_cold / tt / ff_hot (model bench, clean-clone CI run of commit 58d58e0) |
| quantisation of the trim | offset rounded to 16 LSBs; counts of the trim window | at most 8 LSBs (0.488 mV) from the offset rounding, plus a count term not separated from the other terms here |
| mismatch and jitter | local ring spread after the one-point trim; period jitter | 4.58 / 10.01 / 14.15 mV at tt / ss_cold / ff_hot, 3 sigma of 1000 draws (clean-clone CI run of commit fcb86aa; 35.31 / 27.69 / 43.03 mV before R1's resize) |

The trim removes exactly the node blend and bin choice that a later conversion makes at the trim point. The quarter-node rounding of the position is common to the trim and to every conversion after it, so at 1.20 V and the trim temperature it leaves only the offset rounding. Away from that point it is part of the process term.

### 8.2 Rows and runs

The rows that judge the calibration are listed in the following table. The limits are the specification's.

| Row or run | Bench | Parts and points | Limit | Figure |
|---|---|---|---|---|
| population_fine_error | `python3 benches/population.py --rings build/extracted` | test draws 101 and 102, the passive crossings tt_res_wcs, tt_res_bcs, ss_res_bcs and ff_res_wcs, and both midway points; 1.08, 1.20 and 1.32 V; 0 and 85 C; fine trims at 1.20 V at 0 and 85 C; fine conversions | 30 mV | 27.96 mV at tt_res_bcs (clean-clone CI run of commit fcb86aa, and the population bench in `make figures`; 42.17 mV at ss_res_bcs on the tables before) |
| population_fast_error | same | same, fine trims, fast conversions | 50 mV | 28.02 mV at tt_res_bcs (same run) |
| population_fast_trim_error | same | same, fast trims, fast conversions | 50 mV | 31.32 mV at tt_res_bcs (same run) |
| population_corner_crossing_fine_error, _fast_error, _fast_trim_error | same bench | ss_res_bcs and ff_res_wcs alone, which the fit leaves out | 30, 50, 50 mV | 11.64 / 12.37 / 13.35 mV at ff_res_wcs (same run; 42.17 / 44.55 / 42.60 mV at ss_res_bcs on the tables before) |
| process_code | calibrate deck, one fast calibration of the whole circuit | 1.20 V at 0 and 85 C; rounded coordinate less 0, 2 or 4 at ss_cold, tt and ff_hot | 0 | 0, 2 and 4 at ss_cold, tt and ff_hot at 0 and 85 C (clean-clone CI run of commit fcb86aa) |
| process_code_42c | `python3 benches/ring_process.py`, the rings alone through the bit-exact arithmetic with the committed tables, one fast window at a fixed start phase | 1.20 V at 42 C | 0 | 0, 2 and 4 at ss_cold, tt and ff_hot (clean-clone CI run of commit fcb86aa, extracted rings, design note on the CPU time of the benches) |
| model_fine_error_typical | model bench | tt without mismatch; fine trims at 1.20 V every 5 C and at 27 C; conversions on a 10 mV by 5 C grid | 30 mV | 1.86 mV (clean-clone CI run of commit fcb86aa, as in that of commit 891dfd2) |
| model_fine_error_3sigma | model bench, Monte Carlo of section 7 | tt, ss_cold and ff_hot | 30 mV | 4.58 / 10.01 / 14.15 mV (clean-clone CI run of commit fcb86aa) |
| held-apart sweep (no row) | `make -j3 held-apart RING_NETLISTS=build/extracted` | draws 201 to 208; 1.08, 1.20 and 1.32 V; 0, 42.5 and 85 C; trims at all three temperatures | none | 11.28 / 10.55 / 12.75 mV fine / fast / fast trim, draw_201; every draw within 20 mV fine (`make held-apart RING_NETLISTS=build/extracted` on the rings of R1's resize, judged with the tables of commit fcb86aa; 44.01 mV at draw_205 on the tables before R1's resize) |

The population bench draws its counter phases from a fixed seed and converts through the bit-exact arithmetic with the committed tables. It also prints the coordinate of every trim. Of its eight test parts, the passive crossings of tt and the midway points are training members, so their figures check the fit rather than generalisation. The two test draws, the corner crossings ss_res_bcs and ff_res_wcs and the held-apart draws lie outside the training population.

The mismatch samples that are training members are samples 9 to 24 of signoff's default seed at tt, ss_cold and ff_hot; the rows judge samples 1 to 8, which are outside the fit. The spreads of the model-level draws come from all 24 samples, so the Monte Carlo's spreads and the fit share samples 9 to 24, though not its draws.
