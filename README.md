# railmeter

railmeter is a supply droop monitor for the 1.2 V digital rail of a column-parallel image sensor, in IHP SG13G2. It converts the rail that it sits on (VMON, 1.08 to 1.32 V, 0 to 85 C) into a 15-bit code equal to volts times 2^14, so one LSB is 61 uV. Three ring oscillators with unlike delay cells run from VMON and two of them are counted against the third, so no voltage reference, bias current or temperature chamber is needed. A single calibration at 1.20 V gives a process code and an offset that the system stores and feeds back. The technique is relative reference modelling, after Chung and Sun, "An All-Digital Voltage Sensor for Static Voltage Drop Measurements" (sections II and III).

## 1. Block diagram

The analog channels and the controller share the monitored rail, as shown below.

```
 enable ─┬──────────────► nor2b ◄── window_done        railmeter_analog
         │                  │ ring_en, stop
 VMON ───┼─────┬────────────┼──────────┬───────────────┐
         │  header       header     header             │
         │  REF ring     R1 ring    R2 ring    rm_rings│
         │  lv, long     lv + rppd  hv                 │
         │  buffer       buffer     buffer             │
         │  TSPC /2      TSPC /2    TSPC /2            │
         │    │ ref_clk    │ r1_clk   │ r2_clk         │
 ┌───────┴────┴────────────┴──────────┴────────────────┴──┐
 │ railmeter_ctrl: window gate, counters, synchronisers,  │
 │ process and temperature bins, divider, linear code     │
 └───┬────────────────────────────────────────────┬───────┘
  clk, range, cal, proc_code, offset          code[14:0], done
```

## 2. Results

The drawn core rm_rings holds the three rings. Every bench simulates their capacitance-only extractions, while the headers, buffers, dividers and kit cells stay schematics with junction areas and estimated wire loads. The table below gives the figures of the clean-clone CI run named under it, for the specification's rows and the project's own rows alike, with the bench that made each figure.

| Row | Limit | tt | ss_cold | ff_hot | Bench, source |
|---|---|---|---|---|---|
| whole-circuit error, fast calibration then 1.32, 1.20, 1.08 V | 50 mV | 3.15 mV | 2.63 mV | 7.29 mV | convert, extracted rings |
| process code from calibration at 1.20 V, 0 and 85 C | exact | 2, 2 | 0, 0 | 4, 4 | calibrate, extracted rings |
| start-up to full swing, 1.08 / 1.32 V | 20 ns | 6.95 / 5.42 ns | 7.56 / 5.35 ns | 7.72 / 6.28 ns | startup, extracted rings |
| active power, fine window, 1.20 V, 27 C | 400 uW | 98.1 uW | | | power, extracted rings |
| standby current, 1.32 V, 85 C | 500 nA | | | 74.1 nA | standby, extracted rings |
| controller bench failures, unknown outputs after reset | 0 | 0, 0 | | | rtl (Icarus) |
| divided clock level against its rail (own) | 30 mV | 2.73 mV | 3.54 mV | 2.87 mV | divider, extracted rings |
| smaller of R1 and R2 against the reference, 8 mismatch samples, 1.20 V (own) | at least 1.5 | 2.030 | 1.671 | 2.657 | rings, extracted rings |
| shortest divided ring period, 8 mismatch samples, 1.20 V (own) | at least 2.5 ns | 4.258 ns | 5.257 ns | 3.700 ns | rings, extracted rings |
| shortest divided ring period, 1.08 and 1.32 V, 0 and 85 C (own) | at least 2.5 ns | 3.210 ns | 3.957 ns | 2.643 ns | rings, extracted rings |
| smaller ring ratio of the drawn core alone (own) | at least 1.5 | 2.073 | 1.594 | 2.637 | rings_core in signoff/rings.toml, extracted |

The process-spread rows below have no corner of their own. Their bench simulates the extracted rings with its own model sections at each test part (two stored global-process draws, tt MOS with res_wcs and with res_bcs, and the points midway between tt and ss and between tt and ff), at 1.08, 1.20 and 1.32 V and 0 and 85 C, trims at 1.20 V at 0 C and again at 85 C, and converts through the controller's bit-exact arithmetic with fixed-seed counter phases (calibration description, section 8).

| Row (own) | Limit | Worst | Bench, source |
|---|---|---|---|
| fine window after a fine trim | 30 mV | 22.04 mV | population, model arithmetic on extracted ring runs |
| fast window after a fine trim | 50 mV | 21.06 mV | population, same |
| fast window after a fast trim | 50 mV | 22.60 mV | population, same |

The held-apart sweep of eight further draws, trimmed at 0, 42.5 and 85 C, read at most 15.7 mV fine and 15.8 mV fast on the same rings and tables (`make -j3 held-apart RING_NETLISTS=build/extracted`, outside CI). The tables were fitted over seven anchor parts and ten draws in three recorded attempts (calibration description, section 9).

The drawn core passes the kit's DRC deck with no error, matches its schematic in LVS, and measures 56.5 by 58.0 um, 3279 um² (`signoff run signoff/rings.toml`). The stored trim of the convert runs was p = 2 and offset -59 LSB at tt, p = 0 and +11 at ss_cold, and p = 4 and +154 at ff_hot. Both planted faults of the monitor's configuration (reference counter stopping at N-1, header gate tied on) and the layout fault (reference ring drawn without its substrate tie) were caught. These figures come from one run of .ci/run on a clean clone with an empty HOME (commit 25b3e9c), which took 1066 s of wall time and 4988 CPU seconds on 8 cores, with three mismatch convert runs beside it at low priority, and exited with 0. It ended on SIGNOFF PASS for the drawn core and on SIGNOFF OPEN for the monitor, every failing item being on the pending list. The three convert runs took 782 to 1028 CPU seconds each and the six calibrate runs 196 to 260. The whole-circuit decks take the controller's clock from a digital oscillator and a 1 ns largest step since commit 18eac65, and the convert deck runs at reltol 5e-4 since 25b3e9c. The clean-clone run of 18eac65 (convert at reltol 1e-3) read 4.74, 1.07 and 6.89 mV in 1033 s and 5198 CPU seconds. Before the clock change, two clean-clone runs here (commits b2c09b6 and 06375fc) took about 1500 s and 7000 to 7700 CPU seconds and read 3.33, 2.70 and 4.15 mV, and a run of the next commits on the landing machine failed in the spec step, most likely because a whole-circuit run passed its time limit (design note on the whole-circuit runs near signoff's time limit). The convert bench at tt with the channel sweeps' solver settings (reltol 1e-4 and a 20 ps step cap, `make bound-sweep`, outside CI, commit 18eac65, whose sweep settings are those of the present bench) took 3333 CPU seconds, stored p = 2 and offset -36 and read 1.87 mV. Its codes lie within 23 LSB (1.4 mV) of those of the CI run above, which bounds the numerical error of the bench's figure at tt.

The behavioural model and its rows (fine and fast error with mismatch, model agreement, the stretch rows), the controller's clock gate and the kit's OpenROAD flow with its slack rows are not built yet, and stand in signoff/pending with every other open item. The fine and fast error rows of the specification are therefore not measured; the own process-spread rows above judge the calibration without mismatch or jitter.

## 3. Use

Two commands do all set-up and work. The first runs the main job, the whole-circuit bench at the typical corner, which prints its codes, its errors and the model's agreement with them. The second runs the tests and the whole sign-off.

```
make convert
make test
```

`make test` builds the d_cosim model of the controller, draws the core and extracts its rings, runs the project's own pytest tests, prints the open items of signoff/pending, and then runs `signoff run` on signoff/rings.toml (the drawn core) and on signoff/railmeter.toml (the monitor). signoff is a tool that the project needs on the machine, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is on the pending list. CI (.ci/run) calls `make test` and repeats both verdicts, the monitor's last, after the run's wall and CPU time.

Other targets are listed below. The longer ones are run outside CI and their results are recorded in doc/.

| Target | Work |
|---|---|
| `make -j3 population RING_NETLISTS=build/extracted` | training sweep of the calibration over process spread (seven anchors and ten global draws) |
| `make tables RING_NETLISTS=build/extracted` | rtl/rm_tables_pkg.sv from the training sweep |
| `make -j3 held-apart RING_NETLISTS=build/extracted` | eight further draws, trimmed at 0, 42.5 and 85 C |
| `make layout`, `make check-rules`, `make layout-png` | GDS of the core, own LU.b and wide-line spacing check, picture |
| `make crossings`, `make convert-mismatch` | short benches at the range crossings, and the whole circuit under one mismatch draw |
| `make -j2 convert-bound` | the convert bench at tt with its own and with the channel sweeps' solver settings |
| `make rtl-test`, `make bench BENCH=startup CORNER=ss_cold` | controller bench, one bench at one corner |
| `make vectors` | tests/cases/model_vectors.csv, the controller bench's vectors from the model's ring tables |
| `make flow` | the kit's OpenROAD flow of railmeter_ctrl into build/flow |
| `make figures` | the datasheet's curves (installs matplotlib into build/venv) |

## 4. Contents

The project is laid out as follows.

| Folder | Contents |
|---|---|
| circuits/ | hand-written SPICE subcircuits, one block per file |
| layout/ | layout script of the drawn core, own rule check, picture script |
| sizing/ | sizing script, its gm/ID and delay tables, the channel sweep and the process-point runs |
| rtl/ | railmeter_ctrl in SystemVerilog, the generated tables, the d_cosim wrapper |
| tables/ | generator of rtl/rm_tables_pkg.sv from the training population |
| model/ | behavioural model, bit-exact integer arithmetic of the controller, vector generator |
| flow/ | constraints and settings of the kit's OpenROAD flow for railmeter_ctrl |
| benches/ | ngspice decks and command benches |
| signoff/ | sign-off configurations of the monitor and of the drawn core, locked limits and the pending list |
| tests/ | pytest tests, Icarus testbenches, planted faults and own test inputs |
| doc/ | datasheet and its figures, controller, calibration, layout, flow, crossing and error-budget descriptions, design review table, design notes and the core's picture |
| mk/ | make fragments of the controller, layout, population, crossing, vector and flow targets |

## 5. Tools

The machine provides ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with read_slang, KLayout (with its Python module in $PYTHON_EXE), OpenROAD and signoff, with the kit under PDK_ROOT. Python scripts use the standard library alone, the layout scripts also the klayout module, and pytest is installed into build/venv from PyPI by `make venv`. matplotlib is installed there by `make figures` alone, so CI never needs it.
