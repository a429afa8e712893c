# railmeter range crossings

## 1. Crossings

The specification's corners pair each MOS corner with its supply end, temperature end and passive corner. The ranges also allow the crossings in the following table, and each block's shortest bench was run once at every one of them, outside CI. The mixed corners ss_res_bcs and ff_res_wcs are not in the specification's corner list, so `make crossings` writes a configuration of its own under build/ (it includes signoff/railmeter.toml and adds those two corners), where CI never reads it.

| Crossing | MOS | Passives | VMON | Temperature |
|---|---|---|---|---|
| slow and cold | ss | res_wcs | 1.08 V | 0 C |
| fast and hot at low supply | ff | res_bcs | 1.08 V | 85 C |
| fastest ring | ff | res_bcs | 1.32 V | 0 C |
| slow MOS, fast passives | ss | res_bcs | 1.08 V, 0 C and 1.32 V, 85 C | |
| fast MOS, slow passives | ff | res_wcs | 1.08 V, 85 C and 1.32 V, 0 C | |

## 2. Short benches

Every figure below comes from `make crossings CROSS_JOBS=1`, which runs `signoff sim build/channels-x/crossings.toml startup standby power divider rings --corner C --at vdd=V --at temp=T --samples 0` for each point into build/channels-x/crossings/NAME. The three rings are the drawn core's capacitance-only extraction, and the headers, buffers, dividers and kit cells are schematics with junction areas and estimated wire loads. The limits are the specification's (start-up 20 ns, active power 400 uW, standby 500 nA), and the divider and rings rows are the project's own (30 mV, ratio 1.5, 2.5 ns).

| Point (corner, VMON, temperature) | Start-up (ns) | Active power (uW) | Standby (nA) | Divider level (mV) | Start pulse (mV) | Smallest ratio | Shortest divided period (ns) | M |
|---|---|---|---|---|---|---|---|---|
| ss_cold, 1.08 V, 0 C | 7.56 | 53.5 | 0.04 | 3.54 | 254 | 1.591 | 7.467 | 0.0727 |
| ff_hot, 1.08 V, 85 C | 7.72 | 80.8 | 68.62 | 2.55 | 344 | 2.711 | 4.725 | 0.0219 |
| ff_hot, 1.32 V, 0 C | 5.09 | 183.8 | 2.16 | 3.15 | 319 | 2.093 | 2.643 | -0.5063 |
| ss_res_bcs, 1.08 V, 0 C | 7.56 | 55.9 | 0.04 | 3.56 | 254 | 1.590 | 6.654 | 0.1737 |
| ss_res_bcs, 1.32 V, 85 C | 6.75 | 118.0 | 3.74 | 2.80 | 259 | 2.450 | 4.401 | -0.1168 |
| ff_res_wcs, 1.08 V, 85 C | 7.72 | 77.5 | 68.62 | 2.54 | 344 | 2.444 | 4.831 | -0.1094 |
| ff_res_wcs, 1.32 V, 0 C | 5.09 | 177.7 | 2.16 | 3.15 | 319 | 1.821 | 2.643 | -0.7311 |

Every block works at every crossing, and every row is met. The first run of this table, on the first drawing of the core, gave a divided R2 period of 2.386 ns at ff, 1.32 V, 0 C with either passive corner, below the 2.5 ns ring clock period of the controller's constraints. The drawn R2 ran about 10% faster than the schematic with wire estimates that it was sized on (2.643 ns there), so its hv lengths were raised to 0.54 and 0.50 um (see the design note on R2 at the fastest point). The start-up, ratio, period and M columns above come from `make crossings CROSS_BENCHES="startup rings" CROSS_JOBS=2` on the redrawn core, and the power, standby and divider columns from the run before the change, which moved only R2. The row divided_period_range (rings bench at 1.08 and 1.32 V, 0 and 85 C, every corner) covers the fastest point in CI.

The start pulse is the highest level of a divided clock before its first edge, while the headed rails ramp up. It stays below 345 mV at every point, under a third of the rail, and has no row. The former divider gave 319 mV in the same deck at tt, against 326 mV for the new one, so the pulse comes from the ramp of the buffer and the headed rail rather than from the output stage.

## 3. Calibration at the passive crossings

The calibration bench takes about 6 CPU-minutes a run, so it was run at the two passive crossings alone, at 1.20 V and 0 and 85 C. The slow and fast corners at both temperatures are rows of CI already (process_code). The runs used the same copy of the commit before the drawn core as section 4 (schematic rings with wire estimates, the committed corner tables and controller, the static-output divider), through `signoff sim build/channels-x/crossings.toml calibrate --corner C`, which `make crossings-calibrate` runs for both corners. The configuration expects the code of the MOS corner (0 for ss, 4 for ff).

| Corner | Temperature | Process code | Code of the MOS corner | CPU |
|---|---|---|---|---|
| ss_res_bcs | 0 C | 0 | 0 | 350 s |
| ss_res_bcs | 85 C | 1 | 0 | 339 s |
| ff_res_wcs | 0 C | 3 | 4 | 371 s |
| ff_res_wcs | 85 C | 4 | 4 | 381 s |

Every run finished with done, so the controller and the channels work at these crossings. At one temperature each the calibration returns the neighbouring code, because the rppd corner moves R1 against the MOS corner and the corner tables of that commit know only the ss-tt-ff line. A code is right at a passive crossing when the conversions after it hold their error. The population rows judge that at four passive crossings, tt with res_wcs, tt with res_bcs, ss with res_bcs and ff with res_wcs (beside two test draws and two midway points, through the tables fitted over process spread, with trims at 1.20 V at 0 and 85 C). ss with res_bcs and ff with res_wcs are kept out of the tables' fit and have rows of their own (population_corner_crossing_fine_error, _fast_error and _fast_trim_error). With the tables of commit fcb86aa they read 6.77 and 11.64 mV fine, 9.09 and 12.37 mV fast and 8.60 and 13.35 mV after a fast trim, at coordinates -1.25 and +4.50 (population bench in `make figures`); on the tables before, whose end nodes no member reached, they read 42.17 mV fine at ss with res_bcs and 34.98 mV at ff with res_wcs, held at node 7 (design note on the corner crossings). tt with res_bcs reads 27.96 mV fine, the largest of the test parts. These calibrations are not repeated in CI, and no row of the MOS corner's code is kept for them.

These runs, and those of section 4, were made with the tables of process codes that preceded the process coordinate (calibration description), and were not repeated with the present tables, whose calibration returns a position in quarters of a node.

## 4. Whole circuit under one mismatch draw

`make convert-mismatch` runs the whole-circuit bench (benches/convert.py) once at tt and once at ss_cold under one fixed mismatch draw, outside CI. `signoff sim` takes `--samples 0` or at least 2, and with 2 it runs the convert bench at the nominal point and at two draws, three whole-circuit runs of 13 to 17 CPU-minutes each. The target therefore takes the header, netlist and ngspice start-up file of one of signoff's own samples of the rings bench (the kit's mismatch sections and `.option seed=N`, the same header that signoff gives the convert bench's sample N) and hands them to the convert bench as $SIGNOFF_HEADER and $SIGNOFF_NETLIST. A draw is fixed by its seed and the netlist. The runs on the present design and bench (drawn and extracted rings with R2 at 0.54 and 0.50 um, the tables fitted over process spread, the convert bench of commit 25b3e9c with its digital clock source, 1 ns largest step and reltol 5e-4) are given in the following table, with the stored trim of each run beside its errors. The same corners without mismatch read 3.15 mV (p = 2, offset -59) at tt and 2.63 mV (p = 0, offset +11) at ss_cold in the clean-clone CI run of that commit.

| Corner | Draw | Command | Stored p, offset | Error at 1.32 / 1.20 / 1.08 V | err_max_mv | CPU |
|---|---|---|---|---|---|---|
| tt | seed 1 | `make convert-mismatch CROSS_DIR=build/mm1` | 2, -111 | -1.26 / -1.81 / -0.89 mV | 1.81 | 874 s |
| ss_cold | seed 1 | same | 0, -64 | -0.54 / +0.38 / +0.09 mV | 0.54 | 782 s |
| ss_cold | seed 2 | `make build/mm2/convert-mismatch/ss_cold/result.txt MISMATCH_SAMPLE=2 CROSS_DIR=build/mm2` | 0, -45 | +2.14 / -0.17 / -2.05 mV | 2.14 | 780 s |

With the bench before commit 18eac65 (analog pulse clock, 200 ps step cap, reltol 1e-3) the same draws read 0.45 mV at tt (seed 1, p = 2, offset -96), and 2.02 mV (seed 1, offset -64) and 1.49 mV (seed 2, offset -36) at ss_cold, in 1304 to 1446 CPU s; the corners without mismatch then read 3.33 mV at tt and 2.70 mV at ss_cold (clean-clone CI runs of commits b2c09b6 and 06375fc). With the digital clock at reltol 1e-3 (commit 18eac65), seed 1 read 0.45 mV at tt and stopped at ss_cold (design note on the whole-circuit run stopped under one mismatch draw), and seed 2 read 2.69 mV at ss_cold.

Every run meets the specification's 50 mV, and the process code stays that of the corner under each draw. The first runs of this target were made on a copy of the commit before the drawn core (schematic rings with wire estimates, the corner tables and controller of that commit) with the static-output divider. They gave 8.94 mV at tt (seed 1, p = 2, offset -109, 1107 CPU s) and 7.90 mV at ss_cold (seed 2, p = 0, offset -170, 925 CPU s). Seed 1 at ss_cold stopped there at 665.6 ns with "Timestep too small", inside the calibration window while every divided clock was settled. The same deck had run past that point with the former divider, with the new divider and no mismatch, and with the same draw and a 190 ps step cap, so the stop was an accident of the step sequence rather than a fault of the circuit (see the design note on the stopped convert run). The same draw runs through on the present design, as the table shows.

## 5. Ring channel rows at the corners

The divider and rings benches also hold the project's own rows at the specification's corners in CI. Their figures on the present core are given in the following table, from the clean-clone CI run of `signoff run signoff/railmeter.toml`, with the drawn rings extracted and the other blocks as schematics. The mismatch rows ran 8 samples at 1.20 V on the rings bench in that run; they now read the model bench's ring runs of the same points and samples (design note on the CPU time of the benches).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| divider_levels | 30 mV | 2.73 mV | 3.54 mV | 2.87 mV |
| ring_ratio_mismatch, least of 8 | 1.5 | 2.030 | 1.671 | 2.657 |
| divided_period_mismatch, least of 8 | 2.5 ns | 4.258 ns | 5.257 ns | 3.700 ns |
| divided_period_range, least of 4 | 2.5 ns | 3.210 ns | 3.957 ns | 2.643 ns (1.32 V, 0 C) |

On the first drawing of the core, the 8 samples at tt gave divided periods of 10.748 to 10.822 ns for the reference, 5.119 to 5.294 ns for R1 and 3.839 to 3.954 ns for R2, so the kit's mismatch moves R1 by about 1.1% (sigma) against the reference. The same CI run gave start-up within 7.72 ns against 20 ns, active power of 98.1 uW against 400 uW at tt, and standby current of 74.1 nA against 500 nA at ff_hot. A rings run takes 10 to 18 CPU seconds and a divider run 12 to 15, so the own rows add 36 rings runs and 3 divider runs, about 8 CPU-minutes, to a CI run.
