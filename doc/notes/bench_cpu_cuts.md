# CPU time of the benches

A CI run must fit a machine of two cores, so the benches were cut where they ran longer than their rows need or repeated work, with no row, corner, sample or fault dropped and no solver setting changed. Every ring run now halts once the last edge that its rows read has come (`edge_wait_lines` in sizing/measure.py, written out in benches/rings.sp). The transient halts first at the settle time, counts each clock's rises in the saved vectors and halts again at the next rise of the first clock still short of its edges, and the former stop time, which covered the slowest reference at ss, 1.08 V and 85 C at every corner, remains its longest length. The settle times and the numbers of periods stay as they were: in a 100 ns run of the model bench's nine points at tt, single divided periods after the first differed from one another by up to 3e-4 of their length, so fewer periods would have moved the periods by more than 1e-4. A halt and resume moved ring edges by up to about 1e-5 of their time. The model bench's supply current is now averaged over its two whole reference periods rather than from 12 ns to the fixed stop. The calibrate deck reads its code at the enable time plus the controller's worst-case fast-calibration cycles from benches/ctrl_cycles.inc and 20 cycles more, and stops two cycles later, and the convert bench's slots and read times come from the same file, in whole clk periods so that every enable edge falls midway between two clk edges. The own row process_code_42c takes the rings alone at 42 C through the bit-exact arithmetic with the committed tables (benches/ring_process.py), while the locked process_code row keeps the whole-circuit calibration at 0 and 85 C. The convert bench's model agreement simulates its repeated 1.20 V point once, and the bench prints a line of progress every 20 s from ngspice's reference value marks, since `signoff sim` shows a bench's output only when the bench ends.

The table below gives each cut with its figures and CPU seconds before and after. Every figure comes from the extracted rings, with the other blocks as schematics, from `signoff sim` runs at tt on commit 6036e74 before and on the same commit with these changes after, and with the cycle file at 420 fast-calibration and 391 fast-conversion cycles. The runs shared the machine with other work, so the CPU seconds of two runs of the same deck differ by several percent, and the convert bench, which read the same codes as before, owes its lower figure to that load rather than to its cut. The convert row's before figures come from `signoff sim signoff/railmeter.toml convert --corner tt`, which the former `make convert` ran. That run still takes about 19 minutes, since its one ngspice run holds about 1100 CPU seconds of ring windows in a row. The calibration and each conversion now run in decks of their own: a conversion's deck starts with the trim store holding the calibration's code (`+railmeter_store` of the d_cosim wrapper), and `make convert` runs the three conversions and the rings alone of the model agreement side by side once the calibration has ended (CONVERT_JOBS=4; signoff's runs keep one deck at a time, since signoff counts a bench run as one core). The main job then took 13 min 56 s of wall time, against 10 minutes: the calibration's deck took about 340 s and the three conversions about 480 s side by side, where each ngspice process ran at about 83% of a core, and the run took 1422 CPU s against 1108. The 1.32 V code came out one count lower than in the single deck, as it had in the attempt with halts every 20 ns, so that code sits next to a count boundary of the fast window and follows the time-step sequence; the row's limit is 50 mV.

The model bench simulates 1.20 and 1.08 V at the corner's temperature in every run, with the same eight mismatch samples as the rings bench's rows at those points, so ring_ratio_mismatch, ring_ratio_mismatch_low and divided_period_mismatch now read the model bench's figures and the rings bench keeps the four range points, 12 runs in place of 60 over the three corners. The two readings of the same sample differ by up to 4e-4 of a ratio, because the model bench runs its nine points in one transient with the noise stages and the power-down circuits.

A calibrate run at tt and 0 C was halted at chosen times and its CPU time read from the process's resource use: 1 s up to 0.4 us, 142 s from 0.4 to 1.0 us, 110 s from 1.0 to 1.5 us, 115 s from 1.5 to 2.0 us and 16 s from 2.0 to 10.3 us, so the ring window holds about 96% of a calibrate run and the controller's cycles after it cost little. Neither a looser relative tolerance nor a larger step cap was kept (last rows of the table): both moved periods or errors by more than the 1e-4 that the tables hold.

| Cut | Command | Figures before | Figures after | CPU s before | CPU s after |
|---|---|---|---|---|---|
| model bench ring runs halt at their last edge | `signoff sim signoff/railmeter.toml model --corner tt --samples 0` | fine_err_max_mv 2.322, t_div_min_ns 3.2139, p_channels_uw 111.63 | largest change of a period over the nine points 6.5e-5 (R2 at 1.20 V, 85 C), fine_err_max_mv 2.322, t_div_min_ns 3.2138, p_channels_uw 111.15 | 138.4 | 73.9 |
| rings bench halts at its last edge | `signoff sim signoff/railmeter.toml rings --corner tt`, eight samples at 1.20 and at 1.08 V and the four range points | ratio_min 2.06381 and 2.03329, t_div_min_ns 4.25592 and 3.21195 (range) | largest change of a period or ratio over the 20 runs 1.6e-5, ratio_min 2.06379 and 2.03329, t_div_min_ns 4.2559 and 3.21198 | 305 in all | 193 in all |
| population bench runs halt at their last edge | `signoff sim signoff/railmeter.toml population` | fine, fast and fast-trim errors 44.014, 42.427 and 57.075 mV | largest change of a period over the 36 points 7.0e-5, errors 44.014, 42.427 and 57.075 mV | 543.2 | 393.7 |
| calibrate deck reads and stops after the worst-case cycle count | `signoff sim signoff/railmeter.toml calibrate --corner tt` | coordinate 2 at 0, 42 and 85 C, read at 10.9 us, stop at 11 us | coordinate 2 at 0, 42 and 85 C, read at 9.2 us, stop at 9.24 us | 309, 301 and 328 | 287, 314 and 312 |
| process_code_42c on the rings alone | before, the calibrate run at 42 C above; after, `signoff sim signoff/railmeter.toml ring_process` | coordinate 2 at tt, counts 279 and 326 | coordinates 0, 2 and 4 at ss_cold, tt and ff_hot, counts 280 and 327 at tt | 301 a corner at tt | 7.6, 7.5 and 7.2 |
| convert slots from the cycle counts, repeated ring point once, progress from the marks | `make convert` | err_max_mv 1.43, agree_max_mv 1.95, wall time 22 min 33 s | err_max_mv 1.43, agree_max_mv 1.95, wall time 18 min 46 s | 1263.5 | 1108.3 |
| progress from halts every 20 ns, not kept | `make convert` | err_max_mv 1.43 | err_max_mv 2.89, the 1.32 V code one count lower | 1263.5 | 1196.2 |
| noise stages left out of the model bench's transients, not kept | ngspice on two of the model bench's ring points at tt | | | 14.55 with them | 15.21 without |
| mismatch rows at 1.20 and 1.08 V read the model bench's ring runs | `signoff sim signoff/railmeter.toml rings --corner tt` before; `signoff sim signoff/railmeter.toml model --corner tt` and the same rings command after | ratio_min 2.06379 and 2.03329, t_div_min_ns 4.2559 (rings bench, eight samples) | ratio_min_1v20 2.06298, ratio_min_1v08 2.03313, t_div_min_1v20_ns 4.258 (model bench, same eight samples, where the nine points share one transient) | rings 193 in all, 20 runs | rings 38 in all, 4 runs; model samples 58.8 to 62.9 and nominal 72.8, as before |
| ngspice reltol 1e-3 in the model bench, not kept | `signoff sim signoff/railmeter.toml model --corner tt`, samples 1 to 3 | fine_err_max_mv 8.186 for sample 2 | fine_err_max_mv 7.749 for sample 2, other figures moved by up to 0.44 mV | 78.7, 71.0 and 69.1 | 71.4, 69.6 and 64.2 |
| larger step cap on the ring runs, not kept | ngspice on one deck of three ring points, tt sample 1, extracted rings; cap 20 ps and reltol 1e-4 before | | R1 period +0.24% with a 50 ps cap (22.2 s), 100 ps 22.6 s; with reltol 1e-3, 20 ps moved periods by 1.6e-4 (20.2 s) and 50 ps moved R1 by +0.65% (12.5 s) | 24.1 | see figures |
| calibration and conversions in decks of their own, conversions side by side | `make convert` (CONVERT_JOBS=4) | err_max_mv 1.43, agree_max_mv 1.95, wall time 18 min 46 s | stored trim position 16, offset -32 LSB as before; codes 21569, 19664 and 17680 at 1.32, 1.20 and 1.08 V, err_max_mv 2.89 (1.32 V), agree_max_mv 1.95; wall time 13 min 56 s | 1108.3 | 1422.0 |
