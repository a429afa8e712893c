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

The drawn core rm_rings holds the three rings. Every bench simulates their capacitance-only extractions, while the headers, buffers, dividers and kit cells stay schematics with junction areas and estimated wire loads. The datasheet (doc/datasheet.md, section 3) lists every row with its limit, worst figure, corner and source. The table below gives the main figures of the clean-clone CI run named under it.

| Row | Limit | tt | ss_cold | ff_hot | Bench, source |
|---|---|---|---|---|---|
| whole-circuit error, fast calibration then 1.32, 1.20, 1.08 V | 50 mV | 3.15 mV | 2.63 mV | 7.29 mV | convert, extracted rings |
| model against the whole circuit, same sequence | 10 mV | 3.72 mV | 2.26 mV | 0.73 mV | convert, model and extracted rings |
| process code from calibration at 1.20 V, 0 and 85 C | exact | 2, 2 | 0, 0 | 4, 4 | calibrate, extracted rings |
| fine-window error, one fine trim, 8 mismatch samples | 30 mV | 8.23 mV | 29.68 mV | 30.95 mV, missed | model |
| fast-window error, one fine trim, 8 mismatch samples | 50 mV | 9.76 mV | 29.80 mV | 31.75 mV | model |
| start-up to full swing, 1.08 / 1.32 V | 20 ns | 6.95 / 5.42 ns | 7.56 / 5.35 ns | 7.72 / 6.28 ns | startup, extracted rings |
| active power, fine window, 1.20 V, 27 C | 400 uW | 98.1 uW | | | power, extracted rings |
| standby current, 1.32 V, 85 C | 500 nA | | | 74.1 nA | standby, extracted rings |
| average power, one fine conversion a millisecond (stretch, 1 uW) | | 19.8 uW | | | model, controller from Liberty |
| controller bench failures, unknown outputs after reset | 0 | 0, 0 | | | rtl (Icarus, 84 model vectors) |
| controller routing violations; slack slow setup/hold, fast setup/hold | 0; 0 ns | 0; 0.356, 0.207, 1.595, 0.055 ns | | | flow (kit's OpenROAD flow) |

The fine-window row is missed at the fast corner by three of eight mismatch samples, and stands open in signoff/pending with its best figure (design note on the fine error under mismatch). Changing the calibration search to weigh the distances along and across the code curves alike brought it from 43.3 to 30.95 mV. The own rows (shortest divided ring period against the constraints' 2.5 ns, ring ratios with mismatch, divider levels, and the population of process draws at 19.27 mV fine) are all met. The routed controller has 163053 um² of cells (12852 cells) on a 665 by 665 um die. The drawn core passes the kit's DRC deck with no error, matches its schematic in LVS, and measures 56.5 by 58.0 um, 3279 um² (`signoff run signoff/rings.toml`). All three planted faults of the monitor's configuration (reference counter stopping at N-1, header gate tied on, one R1 resistor shorted in the layout, which moved the fine error at tt from 4.6 to 81 mV in a model run before the search change) and the layout fault (reference ring drawn without its substrate tie) were caught.

These figures come from one run of .ci/run on a clean clone with an empty HOME (commit 8d3fc8e), which took 1665 s of wall time and 8922 CPU seconds on 8 cores and exited with 0. It ended on SIGNOFF PASS for the drawn core and on SIGNOFF OPEN for the monitor, every failing item being on the pending list. The three convert runs took 839 to 1085 CPU seconds each, the six calibrate runs 232 to 281, the 25 model runs 69 to 90, and the flow bench 1516. The convert bench at tt with the channel sweeps' solver settings (`make bound-sweep`, outside CI, commit 18eac65, on the tables of that time) read 1.87 mV, within 23 LSB of the CI codes of that time, which bounds the numerical error of the bench's figure.

## 3. Use

Two commands do all set-up and work. The first runs the main job, the whole-circuit bench at the typical corner, which prints its codes, its errors and the model's agreement with them. The second runs the tests and the whole sign-off.

```
make convert
make test
```

`make test` builds the d_cosim model of the controller, draws the core and extracts its rings, runs the project's own pytest tests, prints the open items of signoff/pending, and then runs `signoff run` on signoff/rings.toml (the drawn core) and on signoff/railmeter.toml (the monitor). signoff is a tool that the project needs on the machine, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is on the pending list. CI (.ci/run) calls `make test` and repeats both verdicts, the monitor's last, after the run's wall and CPU time. The clean-clone run of commit 8d3fc8e took 1665 s of wall time and 8922 CPU seconds (about 149 CPU-minutes) on 8 cores, of which the controller's flow bench took 1516.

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
