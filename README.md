# railmeter

railmeter is a supply droop monitor for the 1.2 V digital rail of a column-parallel image sensor, in IHP SG13G2. It converts the rail that it sits on (VMON, 1.08 to 1.32 V, 0 to 85 C) into a 15-bit code equal to volts times 2^14, so one LSB is 61 uV. Three ring oscillators with unlike delay cells run from VMON and two of them are counted against the third, so no voltage reference, bias current or temperature chamber is needed. A single calibration at 1.20 V gives a process position and an offset that the system stores and feeds back. The technique is relative reference modelling, after Chung and Sun, "An All-Digital Voltage Sensor for Static Voltage Drop Measurements" (sections II and III).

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
 │ process position, temperature bins, divider, code      │
 └───┬────────────────────────────────────────────┬───────┘
  clk, range, cal, proc_code, offset    code[14:0], status, done
```

## 2. Results

The drawn core rm_rings holds the three rings. Every bench simulates their capacitance-only extractions, while the headers, buffers, dividers and kit cells stay schematics with junction areas and estimated wire loads. The datasheet (doc/datasheet.md, section 3) lists every row with its limit, worst figure, corner and source. The table below gives the main figures of the clean-clone CI run of commit fcb86aa (empty HOME, on 8 cores), which exited with 0; R1's inverters are 1.2/2.4 um there, four times the gate area of the earlier drawing (design note on the ring resize), and the tables are fitted with members that reach the corner crossings (design note on the corner crossings).

| Row | Limit | tt | ss_cold | ff_hot | Bench, source |
|---|---|---|---|---|---|
| whole-circuit error, fast calibration then 1.32, 1.20, 1.08 V | 50 mV | 0.75 mV | 1.60 mV | 2.27 mV | convert, extracted rings |
| model against the whole circuit, same sequence | 10 mV | 0.98 mV | 0.00 mV | 1.16 mV | convert, model and extracted rings |
| rounded process coordinate from calibration at 1.20 V, 0 and 85 C (42 C on the rings alone) | exact | 2 | 0 | 4 | calibrate and ring_process, extracted rings |
| fine-window error, one fine trim, samples 1 to 8 (outside the fit) | 30 mV | 3.65 mV | 5.73 mV | 7.82 mV | model |
| fine-window error, 3 sigma of 1000 model-level draws | 30 mV | 4.58 mV | 10.01 mV | 14.15 mV | model |
| fast-window error, one fine trim, 8 mismatch samples | 50 mV | 5.56 mV | 7.34 mV | 9.83 mV | model |
| R1's divided-period spread, 1.20 V, 27 C: 8 samples / 24 samples | 1.0% / 0.65% | 0.36 / 0.43% | 0.44% | 0.41% | rings / `make ring-spread`, extracted rings |
| start-up to full swing, 1.08 / 1.32 V | 20 ns | 8.94 / 6.71 ns | 9.54 / 6.82 ns | 9.02 / 7.14 ns | startup, extracted rings |
| first divided edge, 100 ns against 10 us off, 1.08 / 1.32 V | 5% | 1.10 / 0.79% | 1.04 / 2.50% | 0.25 / 0.71% | startup, extracted rings |
| R1 period shift with its rppd body couplings restored | 1% | 0.78% | 0.77% | 0.84% | split_leg, extracted R1 |
| smallest ring ratio with mismatch, 1.20 / 1.08 V | 1.5 | 2.094 / 2.053 | 1.789 / 1.567 | 2.594 / 2.691 | model (ring runs), extracted rings |
| fine-window count change on shared 5 ohm, 1 nH rails, where R1 / R2 come nearest 2:1 | 1 count | 0.63 (R1) | 0.26 (R2) | | pulling, extracted rings |
| largest header drop | 20 mV | 8.38 mV | 5.44 mV | 12.59 mV | power, extracted rings |
| active power, fine window, 1.20 V, 27 C | 400 uW | 131.1 uW | | | power, extracted rings |
| standby current, 1.32 V, 85 C, nominal / 8 samples | 500 nA | | | 177.0 / 179.4 nA | standby, extracted rings |
| population of process draws and passive crossings, fine error | 30 mV | 27.96 mV (tt_res_bcs) | | | population, model arithmetic on extracted ring runs |
| ss with res_bcs and ff with res_wcs, outside the fit, fine / fast / fast-trim error | 30 / 50 / 50 mV | 11.64 / 12.37 / 13.35 mV | | | population, same |
| controller bench failures, unknown outputs after reset | 0 | 0, 0 | | | rtl (Icarus, model vectors) |
| worst-case clk cycles, fast / fine conversion | 391 / 1063 | 323 / 1057 | | | rtl (Icarus) |
| controller routing violations; slack slow setup/hold, fast setup/hold | 0; 0 ns | 0; 0.165, 0.219, 1.491, 0.062 ns | | | flow (kit's OpenROAD flow) |
| controller cells and cell area without filler | 4000; 55000 um² | 6133, 68347 um², missed | | | flow (kit's OpenROAD flow) |

The process code is a coordinate with two fraction bits between eight ordered table nodes, the offset covers -500 to +499 mV in steps of 16 LSB, and a 3-bit status flags a calibration held at a limit, a code held at a limit and a time-out. The fine-window row is met at every corner on samples 1 to 8, which the tables' fit leaves out, and the model-level three sigma is met at every corner since R1's resize (35.31 / 27.69 / 43.09 mV before). The population rows judge four passive crossings; ss with res_bcs and ff with res_wcs, which the fit leaves out, read 42.17 and 34.98 mV fine before the tables gained members past both end nodes of the coordinate (design note on the corner crossings). The own rows that stand open in signoff/pending with their figures are the controller's cells and area, which its table ROM, flip-flops and clock tree hold above their targets (design note on the controller's area); R2's spread, 0.77 to 0.96% against the 0.50% target, and the drift of the coordinate with the trim temperature (half a node at tt_res_bcs, whose 27.96 mV is the population's largest error) are open as well. The channels have a defined power-down state: each headed rail is pulled to VSS while off, and every start begins from one held state. The drawn core measures 67.20 by 28.09 um, 1887.6 um², passes the kit's DRC deck with no error and matches its schematic in LVS (`signoff run signoff/rings.toml`). All seven planted faults of the monitor's configuration (reference counter stopping at N-1, header gate tied on, one R1 resistor shorted in the layout, R1's legs in ring order, one rail pull-down left out, the sequencer reading the previous table entry for one field, R1's inverters drawn at their old 0.30/0.60 um) and the layout fault (reference ring drawn without its substrate tie) were caught in that run.

The run took 2181 s of wall time on 8 cores and 13238 CPU seconds as .ci/run printed them (11778 for commit 891dfd2, whose decks the change leaves as they were apart from the population bench's two added parts). No run of the present code was pinned to two cores; that of commit fb73838 took 6024 s (100.4 minutes) and 11457 CPU seconds while other simulations ran on the machine's other six cores. The 100 minutes on two cores, the 11500 CPU seconds and the 10300 CPU seconds that the budget keeps are missed and stand open in signoff/pending (CPU time description, sections 4 and 5).

## 3. Use

Two commands do all set-up and work. The first runs the main job, the whole-circuit bench at the typical corner, which prints a progress line every 20 s and then its codes, its errors and the model's agreement with them (about 14 minutes on 8 cores, with the three conversions side by side). The second runs the tests and the whole sign-off.

```
make convert
make test
```

`make test` builds the d_cosim model of the controller, draws the core and extracts its rings, runs the project's own pytest tests, prints the open items of signoff/pending, and then runs `signoff run` on signoff/rings.toml (the drawn core) and on signoff/railmeter.toml (the monitor). signoff is a tool that the project needs on the machine, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is on the pending list. CI (.ci/run) calls `make test` and repeats both verdicts, the monitor's last, after the run's wall and CPU time. signoff runs as many simulations at a time as `nproc` gives, which follows the CPU affinity, so a run pinned to two cores (`taskset -c 0,1 bash .ci/run`) keeps every bench within its time-out. The wall and CPU time of the latest clean-clone run are given in section 2.

Other targets are listed below. The longer ones are run outside CI and their results are recorded in doc/.

| Target | Work |
|---|---|
| `make -j3 population RING_NETLISTS=build/extracted` | training sweep of the calibration over process spread (the three corners, the passive crossings of tt, the midway points, eight crossings of the MOS flavours' and rppd's corners, which reach the end nodes, and ten global draws) |
| `make ring-spread` | the model bench at tt, ss_cold and ff_hot with 24 mismatch samples into build/spread/, and model/ring_spread.csv from them |
| `make tables RING_NETLISTS=build/extracted` | rtl/rm_tables_pkg.sv from the training sweep and mismatch samples 9 to 24 |
| `make -j3 held-apart RING_NETLISTS=build/extracted` | eight further draws, trimmed at 0, 42.5 and 85 C |
| `make layout`, `make check-rules`, `make layout-png` | GDS of the core, own LU.b and wide-line spacing check, picture |
| `make crossings`, `make convert-mismatch` | short benches at the range crossings, and the whole circuit under one mismatch draw |
| `make -j2 convert-bound` | the convert bench at tt with its own and with the channel sweeps' solver settings |
| `make rtl-test`, `make bench BENCH=startup CORNER=ss_cold` | controller bench, one bench at one corner |
| `make cycles` | benches/ctrl_cycles.inc, the controller's worst-case cycle counts from the RTL bench, which set the whole-circuit decks' slots |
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
