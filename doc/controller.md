# railmeter_ctrl conversion controller

## 1. Function

railmeter_ctrl counts the divided clocks of rings R1 and R2 over a window of N divided reference periods (N = 1024 fine, 128 fast), forms R1 = C1/N, R2 = C2/N and M = (C1 - C2)/C1, and turns them into a 15-bit voltage code (volts times 2^14) with the stored process position and offset. A calibration at 1.20 V returns the position and the offset instead. A 3-bit status reports a calibration held at a limit, a code held at a limit and a time-out. Every step is sequential integer arithmetic in the clk domain, and model/rm_arith.py repeats it bit for bit. The parabola of V against M and the R1 line of each process node and temperature bin come from rtl/rm_tables_pkg.sv, which tables/rm_tables.py generates from a training population of process points (see the calibration description).

The process position is a coordinate along the one process direction that a 1.20 V calibration observes, in quarters of a node: eight nodes lie in order along it, the kit's ss, tt and ff pinned at nodes 2, 4 and 6 (coordinates 0, 2 and 4), and a conversion blends the tables of the two nodes on either side of the position by its fraction.

The controller holds one 18 by 18 bit signed multiplier that takes one radix-8 Booth digit (three bits) per cycle, one shared adder that also makes the steps of every division (M, the quarters of the calibration and the share of the upper bin), a binary 14-state sequencer whose timer counts the steps after the window, one register for a table word, and the table ROM of 8 nodes by 16 temperature bins, read one field at a time. Apart from the enable synchroniser and the gate enable, every clk-domain register runs from clk through the kit's integrated clock-gate cell sg13g2_lgcp_1, which stops the clock while the controller is idle (section 3.5).

## 2. Ports

The ports are listed in the following table. All inputs except enable and ring_en are sampled by clk or by their own ring clock.

| Port | Dir | Width | Function |
|---|---|---|---|
| clk | in | 1 | controller clock, 10 to 50 MHz |
| enable | in | 1 | raw pin; a rise starts a conversion, low clears every clk-domain register asynchronously |
| ring_en | in | 1 | enable AND NOT window_done from the analog; low clears every ring-domain register asynchronously |
| ref_clk | in | 1 | divided reference ring clock |
| r1_clk | in | 1 | divided R1 ring clock, up to 400 MHz |
| r2_clk | in | 1 | divided R2 ring clock, up to 400 MHz |
| range | in | 1 | 0 fine window (N = 1024), 1 fast window (N = 128) |
| cal | in | 1 | 1 makes the conversion a calibration at 1.20 V |
| proc_code | in | 5 | stored process position {node[2:0], fraction[1:0]}, node = coordinate + 2 (offset-binary); the kit's ss, tt and ff give 8, 16 and 24; a position past 28 (node 7) is taken as 28 |
| offset | in | 10 | stored offset, two's complement, in steps of 16 code LSBs: -512 to 511 steps, -500 to +499 mV |
| window_done | out | 1 | counts are held; drops ring_en; held until enable falls |
| code | out | 15 | voltage code 1 to 32767, 0 after a time-out, {position[4:0], offset[9:0]} after a calibration |
| status | out | 3 | valid with done, 0 while enable is low: bit 0 a calibration held its offset at -512 or 511 steps, or found the point below node 0 or past node 7 (position held at 0 or 28); bit 1 a conversion's code was held to 1 or 32767; bit 2 time-out (code 0) |
| done | out | 1 | code and status are valid; held until enable falls |

The calibration word {position, offset} fills the code bus, so a system stores it as it comes and feeds its upper 5 bits back as proc_code and its lower 10 as offset.

## 3. Operation

### 3.1 Conversion sequence

enable passes a two-flop synchroniser whose asynchronous clear is enable itself, so every low pulse, however short, aborts the conversion and clears done, window_done, status and code. On the first clk edge that sees the synchronised enable, range, cal, proc_code and offset are registered. proc_code is limited to 28 there, and the offset is taken as 0 when cal is 1. Later changes of these inputs have no effect until the next rise of enable.

After 8 clk cycles run rises. It reaches the reference domain through two flops, and the next reference edge raises gate. gate stays high for exactly N reference periods while an 11-bit counter counts them. R1 and R2 each take gate through two flops of their own clock and count with 13-bit counters while their copy is high. Each counter holds at 8191 rather than wrapping. Each of the three domains sets started when its copy of gate is seen high and stopped when it is seen low again. The clk domain takes the six flags through two-flop synchronisers, waits for all three started flags and then for all three stopped flags, and copies C1 and C2. window_done rises on the following clk edge, which drops ring_en and clears the ring domains.

### 3.2 Timing in clk cycles

The following table gives the length of each phase at clk = 50 MHz. The totals are clk edges from the rise of enable to the edge that raises done, from the RTL bench (`signoff sim signoff/railmeter.toml rtl`). The typical column has a reference period of 12.5 ns and counts of the tt node at 1.20 V. The worst-case column has a 16 ns reference, above the 15.9 ns that the slow corner reaches at 1.08 V, the bin paths that take longest and, for a calibration, a point past node 7, so that the search passes every node. Each worst case runs at eight phases of clk against the rings, which move the count by at most one cycle.

| Phase | typical | worst case |
|---|---|---|
| enable rise to gate rise | 11 to 13 | |
| window | N reference periods (80 fast, 640 fine at 12.5 ns) | 103 fast, 820 fine |
| gate fall to counts held | about 4 | |
| fast conversion, enable to done | 299 | 322 |
| fine conversion, enable to done | 859 | 1044 |
| fast calibration, enable to done | 414 | 473 |
| fine calibration, enable to done | | 1194 |
| time-out, enable to done | 4098 to 4099 | |

`make cycles` writes the worst-case counts into benches/ctrl_cycles.inc, from which the convert and calibrate decks take their slot lengths and read times, and the RTL bench counts a failure when that file differs from its own run. Against the controller before the narrow formats (326 and 886 cycles at worst for a fast and a fine conversion), a fast conversion takes at most 1% less and a fine one 18% more.

After the counts are held, the arithmetic takes one division for M and one multiplication for M squared, in a calibration four table reads and one multiplication for each node that the search passes and one division for the quarters, then five bin probes (the four trials of the binary search and one more bin), each with five table reads and three multiplications, and for the interpolation one division and one multiplication. A 12-bit timer starts at the edge that registers the inputs. When it has reached 4095 with the flags still missing, the next edge ends the conversion with code 0, status bit 2, done and window_done. The calibration search stops at the first node at or below the point, so a slow part is found sooner than a fast one. At 1.08 V on the slow corner the reference period is about 15 ns, which adds about 23 cycles to the fast window.

### 3.3 Arithmetic

The arithmetic runs after the counts are held.

1. M is (C1 - C2)/C1, the magnitude truncated to 16 fraction bits by the divider. A magnitude of 2 or more, C1 = 0 included, saturates to 2^17 - 1.
2. M squared is (M * M) >> 16, held to 2^17 - 1.
3. In a calibration the nodes are taken in order from node 0. For node n, the segment k of its curve that holds R1 (the last bin k of 0 to 14 with R1ref[n][k] <= R1) is found by four probes of 8, 4, 2 and 1 bins, and the gap g_n = R2 - R2ref[n][k] - ((R2slope[n][k] * (R1 - R1ref[n][k])) >> 10) is the distance of the measured point across the node's curve. The gap falls from node to node. At the first node n whose gap is zero or negative the search stops: for n = 0 the position is 0, and status bit 0 is set when g_0 is negative (the point lies below node 0); otherwise the position is 4 (n - 1) + q, where q = round(4 g_(n-1) / (g_(n-1) - g_n)) in quarters, found by comparing 8 g_(n-1) with 1, 3, 5 and 7 times the span g_(n-1) - g_n (a half rounds up). If no gap is zero or negative, the position is 28 and status bit 0 is set (the point lies past node 7).
4. The position gives the lower node (position >> 2), the upper node (one more, node 7 alone) and the fraction f in quarters. Each field F of slope, curve, intercept, R1ref and R1slope is blended as F = F_low + (((F_high - F_low) * f) >> 2). A probe of bin t computes V_t = (intercept << 2) + ((slope * M) >> 14) + ((curve * M^2) >> 14), the voltage less 1.20 V, and the residual e_t = R1 - (R1ref + ((R1slope * V_t) >> 17)), with V_t held to the 18-bit operand range in the product.
5. The residual falls with the bin, so the bin is found by a binary search: starting from k = 0, the trials k + 8, k + 4, k + 2 and k + 1 (each at most 15) move k up when their residual is positive. Bin k is then probed. If e_k is zero or negative (k = 0 alone), V = V_0. If k = 15, V = V_15. Otherwise bin k + 1, whose residual the search found zero or negative, gives the interpolation: share = (e_k << 12) / (e_k - e_(k+1)) and V = V_k + (((V_(k+1) - V_k) * share) >> 12), the difference held to the operand range.
6. The raw code is 19661 + ((V + 8) >> 4), V rounded to the nearest code LSB. A conversion returns the raw code plus 16 times the offset, held to 1 to 32767, with status bit 1 when it was held. A calibration returns {position[4:0], offset[9:0]} with offset = (19661 - raw code + 8) >> 4, the nearest whole step (a half rounds up), held to -512 to 511 with status bit 0 when it was held.

A calibration therefore makes exactly the node blend, bin choice and interpolation of a later conversion of the same counts, and that conversion returns 19661 to within half an offset step (8 LSBs, 0.49 mV). The offset reaches -500 to +499 mV.

### 3.4 Number formats

The formats are given in the following table. Every value is a plain integer, and the fraction bits give its scale. The same constants are in model/rm_arith.py and in rm_tables_pkg. Each table field is stored as an unsigned word above the field's smallest value (its base), and the widths of the words are the generator's (section 4).

| Quantity | Width | Fraction bits | Unit of one LSB |
|---|---|---|---|
| process position | 5 unsigned, offset-binary (node = coordinate + 2) | 2 | a quarter of a node |
| offset | 10 signed | none | 16 code LSBs (0.98 mV) |
| R1, R2 measured (C << (13 - log2 N)) | 19 unsigned | 13 | 2^-13 |
| R1ref, R2ref (table) | 18 signed | 13 | 2^-13 |
| R2slope, R2 against R1 to the next bin (table) | 18 signed | 10 | 2^-10 |
| gap across a node curve | 26 signed | 13 | 2^-13 |
| M | 18 signed | 16 | 2^-16 |
| M squared | 18 signed, saturated | 16 | 2^-16 |
| slope (table) | 18 signed | 2 below a code LSB | 2^-16 V per unit M |
| curve (table) | 18 signed | 2 below a code LSB | 2^-16 V per unit M^2 |
| intercept (table), V at M = 0 less 1.20 V | 18 signed | 2 below a code LSB | 2^-16 V |
| V_t, the voltage less 1.20 V | 24 signed | 4 below a code LSB | 2^-18 V |
| R1slope (table) | 18 signed | 12 | 2^-12 per V |
| R1 residual | 21 signed | 13 | 2^-13 |
| share of the upper bin | 13 unsigned | 12 | 2^-12 |

Every multiplier operand is 18 bits signed. The products slope * M and curve * M^2 are shifted right by 14 to reach the scale of V_t, R1slope * V_t by 17 to reach the scale of R1, R2slope * (R1 - R1ref) by 10, and the interpolation product by 12. The node blend keeps the fields' own scales, and a field's base cancels in it. The shifts are arithmetic and round toward minus infinity. No sum can overflow its width. On the committed model vectors and on grids of counts around each corner, these formats move a conversion by at most one code LSB (61 uV) against the wider formats used before, and the voltage before rounding by at most 0.06 mV (model/rm_arith.py against its earlier version, on tables converted from the earlier ones).

### 3.5 Clock gate

The clk domain is split between clk itself and gated_clk, the output of one sg13g2_lgcp_1 cell, as the following table shows. The ring domains are not gated, since their clocks stop with ring_en.

| Clock | Registers |
|---|---|
| clk | enable synchroniser (enable_meta, enable_sync), gate enable (clock_enable) |
| gated_clk | sequencer state and timer, registered inputs, held counts, arithmetic registers, multiplier, both dividers, flag synchronisers, run, fast, window_done, done, code |

clock_enable drives GATE. It is cleared with every other clk-domain register while enable is low, so gated_clk is then stopped. With the clk edges numbered from the first after the rise of enable, clock_enable rises on edge 2 together with enable_sync, so the first gated_clk pulse comes on edge 3, the edge that registers the inputs. The gate adds no cycle to a conversion. clock_enable falls on the edge that raises done, either from the last arithmetic state or from a time-out, and that edge is the last one to pass the gate. Until enable falls, the controller then holds code, done and window_done with its clock stopped.

A conversion that raises done on clk edge k therefore sees k - 2 gated_clk pulses. The RTL bench counts 248 for a fast conversion and 808 for a fine one, both at a reference period of 12.5 ns and clk at 50 MHz (`signoff sim signoff/railmeter.toml rtl`, which prints gated_clk_cycles_fast, gated_clk_cycles_fine and gated_clk_cycles_calibration_fast). The fine window adds 896 reference periods, or 560 clk cycles, to the fast one. If enable rises within the resolution time of the synchroniser, enable_sync and clock_enable may rise on different edges, and the conversion then starts one edge later.

## 4. Tables

tables/rm_tables.py reads population sweeps (columns part, vdd, temp, t_ref_ns, t_r1_ns, t_r2_ns, one grid of supply by temperature per part, lines starting with # ignored; a column named corner is read as part) and writes rtl/rm_tables_pkg.sv. `make tables RING_NETLISTS=build/extracted` runs it on build/population/training_extracted.csv, which `make -j3 population RING_NETLISTS=build/extracted` writes; without RING_NETLISTS both use the schematic rings (see the calibration description). Extra training members follow --members (TABLE_MEMBERS in make): a file in the sweeps' columns, a ring table of the model bench (columns vdd, temp, t_ref_ns, t_r1_ns, t_r2_ns; the part is named after its folder, such as tt_sample_3), or a folder, which stands for every mismatch sample's ring table under it (`**/*_sample_*/ring_table.csv`, as `make ring-spread` leaves them in build/spread/CORNER). A name given twice, a folder without samples or a file without the columns stops the generator. The steps are these:

1. R1 = t_ref/t_r1 and R2 = t_ref/t_r2 at every point. A part on another supply grid is taken onto tt's supplies along the parabola through its three nearest supplies.
2. ss, tt and ff fix nodes 2, 4 and 6. Every other part is a training member.
3. A part's column is its R1 and R2 at each supply and at each of the sixteen bin centres (-25.5 to 110.5 C, 9.06 C apart), interpolated linearly in temperature and continued along the end segments of its grid past 0 and 85 C. Each free node's column is a weighted sum of the parts' columns: the least-squares solution in which each member, at its position at each trim temperature (0 to 85 C in 5 C steps), equals the blend of its two neighbouring nodes by its fraction, with the second difference from node to node weighted 1 against a member. That weight carries the nodes past ss and ff along the line of their neighbours.
4. In each bin, V is fitted against M by a least-squares parabola over the supply points, and R1 against V by a line. R1ref is the R1 line at 1.20 V and R2ref is R2 interpolated linearly in supply at 1.20 V.
5. A member's position is the calibration's cross coordinate in real numbers: its gaps to the node curves at 1.20 V, the fraction between the two nodes that bracket it, continued past the end nodes. Steps 3 to 5 are run four times in all.
6. Each value is rounded to its format. R2slope comes from the rounded R1ref and R2ref of a bin and the next.
7. The tables are refused when a value does not fit, when ss, tt or ff calibrates to a rounded coordinate other than 0, 2 or 4 at any one-degree step from 0 to 85 C in either window (each count rounded both down and up, ratios at 1.20 V interpolated in temperature), or when at any of those steps a node's point lies at or past the next node's curve (the node order changes with temperature).

The generator prints the worst residual of the V(M) fits in mV and of the R1(V) fits, the range of slopes, R2 at 1.20 V of every node in bin 5, every member's coordinate (mean and range over its trim temperatures), and the coordinates that ss, tt and ff calibrate to at 0, 42 and 85 C. The package banner names the command, the inputs with a digest, the part pinned at each node and every member's coordinate, and says when the inputs are synthetic. The synthetic population and two refusal cases in tests/cases/ serve the generator's own tests.

## 5. d_cosim wrapper

rtl/railmeter_cosim.sv puts railmeter_ctrl behind one input and one output vector for d_cosim, because Verilator's generator reorders ports. It is compiled by `make cosim`, together with the kit's Verilog model of its standard cells read from $PDK_ROOT, into build/cosim/railmeter_cosim.vvp, which ngspice loads with simulation="ivlng". The wrapper is simulation-only and is left out when synthesis defines SYNTHESIS.

### 5.1 Vector bits

The vector bits are given in the following tables. d_cosim maps the first node of its list to the most significant bit of the Verilog vector, so the nodes are listed in the order shown, as tests/rtl/cosim_order.cir proves.

| din bit | Signal |
|---|---|
| 7 | clk |
| 6 | enable |
| 5 | ring_en |
| 4 | ref_clk |
| 3 | r1_clk |
| 2 | r2_clk |
| 1 | range |
| 0 | cal |

| dout bit | Signal |
|---|---|
| 16 | window_done |
| 15 | done |
| 14 to 0 | code[14:0] |

status is not in the vector; the wrapper reads it itself (section 5.2).

### 5.2 Trim store

The wrapper holds a bench-side store, which stands for the fuses of a system and is not part of railmeter_ctrl. It starts at position 16 (tt's node) and offset 0 and drives proc_code and offset. On the first clk edge that sees done after a calibration (cal = 1 on din) it loads {position, offset} from code, unless status bit 2 reports a time-out, which leaves it as it was. A calibration held at a limit (status bit 0) is stored as it came. enable does not clear it.

### 5.3 Conversion log

The wrapper writes one line per finished conversion to the file named by the plusarg +railmeter_log:PATH (a colon, since ngspice rejects "=" inside sim_args), or to railmeter_cosim.log in the working directory. In ngspice the plusarg is a second sim_args entry. Times are in ns, and -1 marks an edge that never came. A line reads as follows.

```
conversion 2 start 18175.300 end 23190.000 cal 0 range 1 proc 16 offset -1 ref 18416.612 20025.454 18429.182 20025.454 r1 18424.548 20033.390 18430.958 20033.390 r2 18425.481 20034.323 18430.493 20034.323 c1 251 c2 321 code 19661
```

The fields are listed in the following table.

| Field | Meaning |
|---|---|
| conversion | running number from 1 |
| start, end | rise of enable, clk edge that saw done |
| cal, range, proc, offset | registered inputs of the conversion (proc the position, offset in steps of 16 LSBs) |
| ref, r1, r2 | four times per domain: rise and fall of that domain's copy of gate, first and last counted edge of its clock |
| c1, c2 | held counts |
| code | output code |

A counted edge is a rising clock edge that sees the domain's gate copy high before the edge. For the reference domain the copy is gate itself, so its first counted edge is one period after the rise of gate.

## 6. Verification

benches/rtl.py is the rtl command bench. It generates the expected values from model/rm_arith.py and the package into include files in its run folder, compiles three Icarus testbenches with `iverilog -g2012 -Wall` and the kit's cell model, runs them, and prints failures, x_outputs, model_vectors, gated_clk_cycles_fast, gated_clk_cycles_fine, gated_clk_cycles_calibration_fast, the four worst-case counts cycles_fast_conversion, cycles_fine_conversion, cycles_fast_calibration and cycles_fine_calibration, and cpu_s. Icarus skips the specify paths of the kit's model and reports 68 of them (ifnone with an edge-sensitive path), with one implicit wire. The bench counts these messages apart from the project's own warnings, which it prints in full. No define is needed. It exits non-zero when a testbench cannot be compiled or run, or when a transcript or the wrapper log cannot be read.

The testbench ring clocks restart a fixed delay after each rise of ring_en and are held low while it is low. Each period is chosen so that N reference periods are a whole number of R1 and R2 periods, with no R edge on a reference edge, so the counts are known before the run and every code is checked exactly. The reference periods are 10 to 16 ns and R1 and R2 are 1.5 to 4 times faster, asynchronous to clk at 50 MHz.

The directed steps are listed in the following table.

| Group | Steps |
|---|---|
| DR1 | back-to-back conversions with other frequencies, enable dropped mid-window, each of the three rings dead (time-out at 4095 to 4105 cycles, code 0, status 4), a conversion after a time-out |
| DR5 | for every node a fast calibration, and one fine calibration at tt's node, each at counts of that node whose bin choice is within one count of a tie and that the calibration places within half a node of it, followed by a conversion of the same counts with the stored trim, which must return 19661 to within half an offset step (8 LSBs) |
| CAL | a second calibration with the first result fed back returns the same word |
| DR9 | range, cal, proc_code and offset changed inside the window (fine to fast and fast to fine); proc_code 27 to 31, past node 7 held at 28 |
| CODE | a fast conversion at every position from 0 to 28, each quarter of every node, with its own offset |
| SAT | calibrations whose offset saturates at 511 and at -512 steps, calibrations whose point lies below node 0 and past node 7 with an offset in range (status 1 each), conversions whose code is held to 1 and to 32767 (status 2); the bench refuses to run when a change of the tables leaves one short of its end |
| PULSE | a 7 ns low pulse on enable after done and inside a window, each followed by a fresh conversion |
| RESET | outputs after enable falls with the clock stopped, at start and inside a window |
| MODEL | fine conversions at slow and fast points, offsets of -512 and 511 steps |
| GATE | a fast and a fine conversion and a fast calibration at tt's node and 1.20 V with a reference period of 12.5 ns, whose gated_clk pulses are printed |
| VECTOR | the model vectors of tests/cases/model_vectors.csv (`make vectors`): at tt, ss_cold and ff_hot, calibrations at 0, 27 and 85 C in both windows, each followed by conversions at 1.08, 1.20 and 1.32 V, and pairs of counts on both sides of a bin edge; then the ends: offsets saturated high and low, calibrations below node 0 and past node 7, codes held to 1 and 32767, and a time-out, each with its status |
| UNIT | the shared adder's division steps and the multiplier (one radix-8 Booth digit per cycle, as in the controller) against exact results, edges and 40 fixed-seed draws each |
| WORST | fast and fine conversions and calibrations with a 16 ns reference, the longest bin paths and a point past node 7 and one between nodes 6 and 7, each at eight phases of clk, whose largest counts must equal benches/ctrl_cycles.inc |
| STORE | the wrapper's store through calibration, conversion and a second calibration, its vector order and its log |

Each step checks the code, the status, the held counts, the gate width (N reference periods to 1 fs), that done and window_done rise together and hold for 20 cycles, that code and status hold with them, and that all outputs are 0 within 1 ns of enable falling. Every gated_clk pulse is checked to come with enable and the synchronised enable high and done low, and each finished conversion must see exactly k - 2 pulses up to the done edge k. x_outputs counts unknown output bits at every clk edge after the first reset and at every fall of enable.

yosys reads the kit's typical Liberty with `read_liberty -lib`, so that sg13g2_lgcp_1 is known, and the RTL with `read_slang` on the package, rm_sync2, rm_ref_window, rm_ring_counter, rm_adder, rm_multiplier and railmeter_ctrl, then a flat `synth -top railmeter_ctrl` mapped by `abc -liberty`, which gives 4190 cells and 52715 um², 300 of them flip-flops and one the clock-gate cell, with the table ROM about 1420 cells and 14000 um² of it (yosys 0.69, tables of commit 637bab7). The flow's own synthesis keeps the hierarchy and gives more, and the flow description gives the routed figures.