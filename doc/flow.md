# railmeter_ctrl through the kit's OpenROAD flow

railmeter_ctrl goes through the stock OpenROAD-flow-scripts flow of the ihp-sg13g2 platform, from its SystemVerilog to a routed and filled layout, with one make target (`make flow`). The flow's own settings are in flow/config.mk, the constraints in flow/railmeter_ctrl.sdc. Everything the flow writes lies under build/flow/ (or the folder given as FLOW_WORK), and nothing of the flow or the kit is copied into the project. The flow bench (benches/flow.py) runs the target and reads the routing violations, the antenna check and the worst slack at the slow and fast Liberty corners.

## 1. Constraints

### 1.1 Clocks

The controller has one system clock and three ring clocks, listed in the following table.

| Clock | Port | Period | Source |
|---|---|---|---|
| clk | clk | 20 ns (50 MHz) | system clock, also through the kit's clock gate sg13g2_lgcp_1 |
| ref_clk | ref_clk | 2.5 ns | divided reference ring |
| r1_clk | r1_clk | 2.5 ns | divided R1 ring |
| r2_clk | r2_clk | 2.5 ns | divided R2 ring |

The ring clock period is that of the frequency plan (divided clocks at most 400 MHz). The rings bench reads the shortest divided period at 2.64 ns over supply and temperature (fast corner) and at 3.70 ns with mismatch at 1.20 V. Every clock carries 0.10 ns of setup and 0.05 ns of hold uncertainty for jitter and margin. The gated clock is clk itself, which the timer carries through the clock gate, and the gate's enable is checked against clk.

The four clocks are asynchronous groups. Each crossing is a two-flop synchroniser (run, gate, the six started and stopped flags) or data that is static when it is read (the counts, copied after the stopped flags, and the window select, registered before run rises). The asynchronous clears enable (clk domain) and ring_en (ring domains) are false paths. Past the first stage of the enable synchroniser, every register that enable clears keeps its cleared value, and the clock gate stays shut, until the synchroniser has risen two clk edges after the release. ring_en is released while the dividers still hold the ring clocks low.

### 1.2 Ports and derate

The static inputs (range, cal, proc_code, offset) are registered at the start of a conversion. They and the outputs (code, done, window_done) get half the clk period on either side of the boundary, as in the following table. The budgets count from the mean clock arrival at the registers, once the tree is built.

| Ports | Delay | Min | Max |
|---|---|---|---|
| range, cal, proc_code, offset | input | 0 ns | 10 ns |
| code, done, window_done | output | 0 ns | 10 ns |

Inputs are driven by sg13g2_buf_4, except ring_en, which comes from the analog block's sg13g2_nor2b_1. Outputs are loaded with 10 fF. Cell and net delays are derated by 0.95 early and 1.05 late.

## 2. Flow

Synthesis uses Yosys with read_slang and keeps the module hierarchy. Flattened, ABC maps the ring counters together with the table datapath and leaves their 13-bit saturating increment about 0.3 ns short of 2.5 ns at the slow corner. Mapped as modules of their own, they have about 0.9 ns to spare before placement.

The flow repairs both Liberty corners at once (CORNERS = slow fast). The libraries are the kit's own views, sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C (revision 0.1.4), not the platform's older copies (0.1.3). The further settings are listed in the following table.

| Setting | Value | Reason |
|---|---|---|
| core utilisation, placement density | 40%, 0.62 | shorter detailed routing than at 55% (section 5) |
| cell padding | one site each side | pin access on Metal2 |
| routing tracks | 0.48 um in x, 0.42 um in y, Metal1 to Metal5 | on the cells' site and row grid |
| global routing capacity | 30% held back, 50% on Metal2 | room for pin access (section 5) |
| clock tree | at most 8 sinks a cluster, buffers every 100 um | Liberty's fanout limit of 8 |
| timing repair | after the tree, with the constraints read again | port budgets follow the tree |
| setup and hold margin of the repair | 0.05 ns | |
| filler | sg13g2_fill_1 and _2, placed by the flow's own fill step after detailed routing | the antenna repair after detailed routing needs free sites for its diodes (placed ahead of the router, the fill left none and detailed placement of a diode failed); no decap cells |

## 3. Timing runs

After the flow, OpenROAD times the routed layout once for each corner, with only that corner's Liberty loaded. Parasitics are extracted with the platform's OpenRCX rules, which hold one nominal model, and scaled by 1.11 at the slow corner and by 0.89 at the fast one (resistance, coupling and ground capacitance alike). The constraints are read with the tree marked as built, so the port budgets count from the mean register clock arrival at that corner. Each run reports the worst path of every path group for setup and for hold, and the timer's own worst slack, which the bench compares with them.

## 4. Results

The figures below come from the flow bench, `signoff sim signoff/railmeter.toml flow --corner tt`, on the tree of commit 8d3fc8e, clock gate included. A run of `make flow` with the same settings just before gave identical timing reports, and the checks of the clock gate's enable and of Liberty's limits below come from it.

| Figure | Value | Limit |
|---|---|---|
| routing violations after detailed routing | 0 | |
| antenna violations (nets) | 0 | |
| violations, the sum | 0 | 0 |
| setup slack, slow corner | 0.356 ns (r2_clk) | at least 0 |
| hold slack, slow corner | 0.207 ns | at least 0 |
| setup slack, fast corner | 1.595 ns | at least 0 |
| hold slack, fast corner | 0.055 ns | at least 0 |
| cell area without filler | 163053 um² | |
| cells without filler | 12852 | |
| die, core | 665 by 665 um, 629 by 627 um | |

The worst setup paths are the 13-bit ring counters at the slow corner (0.36 to 0.62 ns). The clk domain's worst path, from the temperature bin through the table ROM into the calibration distance, has 1.31 ns to spare at 20 ns. The enable of the clock gate meets its setup with 18 ns and its hold with 1.4 ns at the slow corner. Liberty's slew, capacitance and fanout limits are met at the slow corner.

## 5. Run time

The bench took 927 s of wall time and 1687 CPU seconds, of which detailed routing took 1230 CPU seconds on two threads. This is far over the 6 CPU minutes budgeted for the flow. The 12852 cells are mostly the top level's table ROM and datapath (about 8400 cells after synthesis) and the multiplier (about 3100). The router starts with about 3800 violations, nearly all on Metal2 at the cells' pins, and needs seven passes to clear them. The bench's time-out is set to 45 minutes.

Detailed routing alone took the following CPU time in the runs that chose the settings, on two threads and with other work on the machine, which moves such times by a fifth or more.

| Utilisation, density, padding | Held back on Metal2 | Violations after the first pass | Detailed routing |
|---|---|---|---|
| 55%, 0.65, none | 30% | 6494 | 51 min |
| 40%, 0.62, one site | 30% | 5590 | 35 min |
| 40%, 0.62, one site | 50% | 3832 | 26 min |
| same, the bench's run | 50% | 3832 | 20.5 min |

## 6. Checks not run

The flow bench does not run the kit's DRC or LVS decks on the GDS, nor signoff's own timing, crossing and equivalence checks of a digital block, since the controller has no configuration of kind block. The router's own check and OpenROAD's antenna check stand in for layout checks, and the RTL bench in Icarus for function.
