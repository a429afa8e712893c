# CPU time of the benches

A CI run must fit a machine of two cores, so the benches were cut where they ran longer than their rows need or repeated work, with no row, corner, sample or fault dropped and no solver setting changed. Every ring run now halts once the last edge that its rows read has come (`edge_wait_lines` in sizing/measure.py, written out in benches/rings.sp). The transient halts first at the settle time, counts each clock's rises in the saved vectors and halts again at the next rise of the first clock still short of its edges, and the former stop time, which covered the slowest reference at ss, 1.08 V and 85 C at every corner, remains its longest length. The settle times and the numbers of periods stay as they were: in a 100 ns run of the model bench's nine points at tt, single divided periods after the first differed from one another by up to 3e-4 of their length, so fewer periods would have moved the periods by more than 1e-4. A halt and resume moved ring edges by up to about 1e-5 of their time. The model bench's supply current is now averaged over its two whole reference periods rather than from 12 ns to the fixed stop. The calibrate deck reads its code at the enable time plus the controller's worst-case fast-calibration cycles from benches/ctrl_cycles.inc and 20 cycles more, and stops two cycles later, and the convert bench's slots and read times come from the same file, in whole clk periods so that every enable edge falls midway between two clk edges. The own row process_code_42c takes the rings alone at 42 C through the bit-exact arithmetic with the committed tables (benches/ring_process.py), while the locked process_code row keeps the whole-circuit calibration at 0 and 85 C. The convert bench's model agreement simulates its repeated 1.20 V point once, and the bench prints a line of progress every 20 s from ngspice's reference value marks, since `signoff sim` shows a bench's output only when the bench ends.

The table below gives each cut with its figures and CPU seconds before and after. Every figure comes from the extracted rings, with the other blocks as schematics, from `signoff sim` runs at tt on commit 6036e74 before and on the same commit with these changes after, and with the cycle file at 420 fast-calibration and 391 fast-conversion cycles. The runs shared the machine with other work, so the CPU seconds of two runs of the same deck differ by several percent, and the convert bench, which read the same codes as before, owes its lower figure to that load rather than to its cut. The convert row's before figures come from `signoff sim signoff/railmeter.toml convert --corner tt`, which the former `make convert` ran. That run still takes about 19 minutes, since its one ngspice run holds about 1100 CPU seconds of ring windows in a row.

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
