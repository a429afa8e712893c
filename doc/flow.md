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

The ring clock period is that of the frequency plan (divided clocks at most 400 MHz). The rings bench reads the shortest divided period at 2.64 ns over supply and temperature (fast corner), and the rings bench of an earlier CI run read 3.70 ns with mismatch at 1.20 V, a point that the model bench's ring runs now hold. Every clock carries 0.10 ns of setup and 0.05 ns of hold uncertainty for jitter and margin. The gated clock is clk itself, which the timer carries through the clock gate, and the gate's enable is checked against clk.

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
| ABC script | area (ABC_AREA = 1) | the datapath runs at 50 MHz, and the speed script grows it |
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

The figures below come from `make flow FLOW_CORES=2` on the lean controller of commit 637bab7 (the flow bench runs the same target), with the tables generated from the extracted training sweep.

| Figure | Value | Limit |
|---|---|---|
| routing violations after detailed routing | 0 | |
| antenna violations (nets) | 0 | |
| violations, the sum | 0 | 0 |
| setup slack, slow corner | 0.062 ns | at least 0 |
| hold slack, slow corner | 0.222 ns | at least 0 |
| setup slack, fast corner | 1.450 ns | at least 0 |
| hold slack, fast corner | 0.063 ns | at least 0 |
| cell area without filler | 69704 um² | 55000 um² (own row, missed) |
| cells without filler | 6113 | 4000 (own row, missed) |

The slow corner's setup slack is set by the 13-bit ring counters at 2.5 ns. The flow's synthesis gives 66202 um², of which the table ROM takes about 18100 um² and the 300 flip-flops 14697 um², and the flow adds 129 clock buffers and 523 repair buffers. The controller before the narrow formats took 18102 cells and 221286 um². The design note on the controller's area records the attempts on the two missed rows.

## 5. Run time

In that run the flow took 884 CPU seconds on two threads, 702 of them in detailed routing, against the 6 CPU minutes budgeted (signoff/pending, cpu_budget). A run with the same settings and narrower table words took 573 CPU seconds (design note on the controller's area). The bench's time-out is 45 minutes.

## 6. Checks not run

The flow bench does not run the kit's DRC or LVS decks on the GDS, nor signoff's own timing, crossing and equivalence checks of a digital block, since the controller has no configuration of kind block. The router's own check and OpenROAD's antenna check stand in for layout checks, and the RTL bench in Icarus for function.
