# railmeter supply droop monitor

## 1. Description

railmeter measures the 1.2 V digital rail of an image sensor on which it sits (VMON) and returns a 15-bit code equal to volts times 2^14, one LSB being 61 uV. Three ring oscillators with unlike delay cells run from VMON: a reference ring of long-channel lv inverters, ring R1 of short lv inverters that drive each next gate through 45 kOhm of rppd, and ring R2 of hv inverters. The controller counts R1 and R2 over a window of 1024 (fine) or 128 (fast) divided reference periods. The stored process position selects two neighbouring tables, the two ratios fix the temperature bin, and a parabola of V against M = (C1 - C2)/C1 for that bin gives the code. No voltage reference, bias current or temperature sensor is needed. A single calibration at 1.20 V, at any temperature, returns a process position and an offset that the system stores and feeds back. The technique is relative reference modelling, after Chung and Sun, "An All-Digital Voltage Sensor for Static Voltage Drop Measurements" (sections II and III).

The monitor is made of two blocks, shown below. railmeter_analog is a transistor-level macro on VMON: three PMOS headers for power-down, the drawn ring core rm_rings, a buffer and a true single-phase divide-by-two per ring, and two kit cells that make ring_en and stop. railmeter_ctrl is synthesisable SystemVerilog on the kit's standard cells.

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

## 2. Ports

The ports of the monitor are listed in the following table. The nets between the two blocks (ring_en, window_done, ref_clk, r1_clk, r2_clk) stay inside the monitor.

| Port | Block | Dir | Width | Function |
|---|---|---|---|---|
| VMON | analog | supply | 1 | monitored rail and supply of the channels, 1.08 to 1.32 V |
| VSS | both | ground | 1 | ground |
| enable | both | in | 1 | high starts a conversion and powers the channels; low aborts and clears |
| clk | ctrl | in | 1 | controller clock, 10 to 50 MHz |
| range | ctrl | in | 1 | 0 fine window (1024 reference periods), 1 fast window (128) |
| cal | ctrl | in | 1 | 1 makes the conversion a calibration at 1.20 V |
| proc_code | ctrl | in | 5 | stored process position, {node[2:0], fraction[1:0]}, 0 to 28; 29 to 31 are taken as 28 |
| offset | ctrl | in | 10 | stored offset in steps of 16 code LSBs (0.977 mV), two's complement, -512 to 511 |
| code | ctrl | out | 15 | voltage code 1 to 32767; 0 after a time-out; {position[4:0], offset[9:0]} after a calibration |
| status | ctrl | out | 3 | valid with done: bit 0 a calibration held its offset or position at a limit, bit 1 a code held at 1 or 32767, bit 2 a time-out |
| done | ctrl | out | 1 | code and status are valid; held until enable falls |

The controller's own ports and number formats are given in the controller description (sections 2 and 3.4).

## 3. Electrical characteristics

The figures below come from one run of .ci/run on a clean clone of commit fcb86aa (empty HOME, on 8 cores), which ran every bench at the three corners of the sign-off configuration: typical (tt, 1.20 V, 27 C), slow and cold (ss with the worst-case passives, 1.08 V, 0 C) and fast and hot (ff with the best-case passives, 1.32 V, 85 C), with 8 fixed-seed mismatch samples where the row says so, and exited with 0. "Extracted" means the three drawn rings as capacitance-only extractions, with headers, buffers, dividers and kit cells as schematics with junction areas and wire estimates. "Model" means the behavioural model (model/rm_model.py) on ring tables that the model bench simulates from the extracted rings at its corner and sample.

The rows of the specification are listed in the following table.

| Parameter | Limit | Worst | Where | Source, bench |
|---|---|---|---|---|
| whole circuit, fast calibration at 1.20 V then conversions at 1.32, 1.20, 1.08 V, error | at most 50 mV | 2.27 mV | ff_hot (tt 0.75, ss_cold 1.60) | extracted, convert |
| rounded process coordinate from a fast calibration at 1.20 V, 0 and 85 C | 0, 2, 4 at ss, tt, ff | 0, 2, 4 | every corner | extracted, calibrate |
| enable to full swing, slowest ring, 1.08 and 1.32 V | at most 20 ns | 9.54 ns | ss_cold, 1.08 V | extracted, startup |
| active power of the channels, fine window, 1.20 V, 27 C | at most 400 uW | 131.1 uW (REF 35.3, R1 60.2, R2 35.6) | tt | extracted, power |
| standby current of the channels, 1.32 V, 85 C | at most 500 nA | 177.0 nA | ff_hot | extracted, standby |
| fine-window error after one fine trim, 1.08 to 1.32 V, 0 to 85 C, with mismatch | at most 30 mV | 7.82 mV | ff_hot sample 4 (ss_cold 5.73, tt 3.65) | model, model |
| fast-window error after one fine trim, same conditions | at most 50 mV | 9.83 mV | ff_hot sample 4 (ss_cold 7.34, tt 5.56) | model, model |
| model against the whole circuit, fast-window codes of the same sequence | at most 10 mV | 1.16 mV | ff_hot (ss_cold 0.00, tt 0.98) | model and extracted, convert |
| fine-window error, stretch | at most 16 mV | 7.82 mV | ff_hot sample 4 | model, model |
| average power, one fine conversion a millisecond, 1.20 V, 27 C, stretch | at most 1 uW | 20.1 uW, missed | tt | model, model |
| controller bench failures against the model's vectors | 0 | 0 | | Icarus, rtl |
| unknown output bits after reset | 0 | 0 | | Icarus, rtl |
| routing and antenna violations of the controller | 0 | 0 | | OpenROAD flow, flow |
| setup and hold slack, slow Liberty corner, 5% derate | at least 0 | 0.165 and 0.219 ns | | OpenROAD flow, flow |
| setup and hold slack, fast Liberty corner, 5% derate | at least 0 | 1.491 and 0.062 ns | | OpenROAD flow, flow |

The fine-window rows judge mismatch samples 1 to 8, which the tables' fit leaves out (it takes samples 9 to 24 as members); the model-level Monte Carlo below reads at most 14.15 mV at three sigma, so since R1's resize the row's margin holds for a yield statement of the model as well (design note on the ring resize). Average power is dominated by the controller: 18.7 uW at tt is the model bench's estimate from the kit's typical Liberty (17.3 nJ a fine conversion from a count of flip-flop clocks and cell leakage of an earlier synthesis, not a power report of the routed controller; design review, RV7, not built yet), against 130.6 uW of the channels for about 11.4 us and 3.8 nW of their standby. The channels take 1.48 nJ a fine conversion and 0.22 nJ a fast one at tt, 1.20 V, 27 C, against 1.26 and 0.19 nJ before R1's resize (the model bench's channel power times its on-time of 11.36 and 1.69 us; 111.2 uW before, clean-clone CI run of commit 636d8ec).

The project's own rows are listed in the following table.

| Parameter | Limit | Worst | Where | Source, bench |
|---|---|---|---|---|
| fine error at tt without mismatch (target of the planted rppd short) | at most 30 mV | 1.86 mV | tt | model, model |
| fine error, one-sided 3 sigma of 1000 model-level mismatch draws | at most 30 mV | 14.15 mV | ff_hot (tt 4.58, ss_cold 10.01) | model, model |
| shortest divided ring period over the model's grid, with mismatch | at least 2.5 ns | 2.607 ns | ff_hot sample 1 | model, model |
| shortest divided ring period, 1.08 and 1.32 V, 0 and 85 C | at least 2.5 ns | 2.635 ns | ff_hot, 1.32 V, 0 C | extracted, rings |
| shortest divided ring period, 1.20 V, with mismatch | at least 2.5 ns | 3.70 ns | ff_hot sample 1 | extracted, model bench's ring runs |
| smaller of R1 and R2 against the reference, 1.20 V, with mismatch | at least 1.5 | 1.789 | ss_cold sample 7 | extracted, model bench's ring runs |
| the same at 1.08 V | at least 1.5 | 1.567 | ss_cold sample 4 | extracted, model bench's ring runs |
| R1's divided-period spread, 1.20 V, 27 C, 8 samples (sigma over mean) | at most 1.0% | 0.36% | tt | extracted, rings |
| R1's divided period with its rppd bodies split and their couplings kept, shift | at most 1% | 0.84% | ff_hot (tt 0.78, ss_cold 0.77) | extracted R1, split_leg |
| R1's or R2's fine-window count on shared 5 ohm and 1 nH rails against ideal rails, where each comes nearest 2:1 | at most 1 count | 0.63 | tt, 1.32 V, 27 C (R1; R2 0.26 at ss_cold, 1.08 V, 85 C) | extracted, pulling |
| largest header drop, VMON less a headed rail | at most 20 mV | 12.59 mV | ff_hot (tt 8.38, ss_cold 5.44) | extracted, power |
| first divided edge after 100 ns against 10 us off, share of a divided period | at most 5% | 2.50% | ss_cold, 1.32 V | extracted, startup |
| headed rails 2 ns before a restart | at most 50 mV | 0.039 mV | ff_hot, 1.08 V | extracted, startup |
| standby current with mismatch, operating point without uic | at most 500 nA | 179.4 nA | ff_hot sample 6 | extracted, standby |
| divided clock level against its rail | at most 30 mV | 1.76 mV | ss_cold | extracted, divider |
| rounded process coordinate from a fast calibration at 42 C | exact | 0, 2, 4 | every corner | extracted, calibrate |
| fine error over the test population of process draws and passive crossings, trims at 0 and 85 C | at most 30 mV | 27.96 mV | tt_res_bcs | model arithmetic on extracted ring runs, population |
| fast error over the same parts, fine trim | at most 50 mV | 28.02 mV | tt_res_bcs | same |
| fast error over the same parts, fast trim | at most 50 mV | 31.32 mV | tt_res_bcs | same |
| fine error at ss with res_bcs and ff with res_wcs, outside the tables' fit | at most 30 mV | 11.64 mV | ff_res_wcs (ss_res_bcs 6.77) | same |
| fast error at the same parts, fine trim / fast trim | at most 50 mV | 12.37 / 13.35 mV | ff_res_wcs | same |
| cells of railmeter_ctrl without filler after the kit's OpenROAD flow | at most 4000 | 6133, missed | | OpenROAD flow, flow |
| cell area of the same | at most 55000 um² | 68347 um², missed | | OpenROAD flow, flow |
| worst-case clk cycles at 50 MHz, enable to done, fast conversion | at most 391 | 323 | | Icarus, rtl |
| the same, fine conversion | at most 1063 | 1057 | | Icarus, rtl |

The two missed own rows stand open in signoff/pending. The controller's cells and area are held above their targets by its table ROM of 128 words of 91 bits, its 300 flip-flops and its clock tree (design note on the controller's area). The population rows judge four passive crossings: tt with res_wcs and with res_bcs, which are training members of the process coordinate, and ss with res_bcs and ff with res_wcs, which the fit leaves out and which calibrate near its end nodes (coordinates -1.25 and +4.50). tt_res_bcs reads the largest error, 27.96 mV, because its coordinate moves by half a node between trims at 0 and 85 C: M's temperature slope, which R2 sets and the rppd corner moves, differs from that of the parts around it (design notes on the fine error under mismatch, on the ring resize and on the corner crossings).

The model estimates the period jitter of the divided clocks from .noise of one stage of each ring held at its switching point, at 1.20 V: 2.7 ps for the reference, 1.2 ps for R1 and 2.0 ps for R2 at tt (an estimate; ngspice's devices make no noise in a transient). R1's rppd resistor contributes 0.10 mV rms at its stage's node. Over a fine window this moves a count by about 0.02, far below the quantisation.

## 4. Operation

### 4.1 Conversion

A conversion starts on the rise of enable, which powers the three channels at once through ring_en, without waiting for clk. The controller registers range, cal, proc_code and offset, waits 8 clk cycles for the rings to settle (they reach full swing within 8 ns), and opens a window of exactly N divided reference periods. R1 and R2 are counted while the window is open, each through its own two-flop synchroniser of the window gate. When all three domains have reported the window closed, the counts are held and window_done rises, which powers the channels down. The arithmetic then runs in the clk domain, and done rises with the code. code and done are held until enable falls, and enable low clears every register, so a new conversion needs a low pulse on enable.

### 4.2 Calibration

A calibration is a conversion with cal = 1, made once with VMON at 1.20 V, at any temperature. It places the part along the process coordinate that a 1.20 V point observes: eight table nodes lie in order along it, the kit's ss, tt and ff at coordinates 0, 2 and 4 (nodes 2, 4 and 6), one more node past ff and two below ss. The controller finds the first node curve at or below the measured (R1, R2) and the position between it and the node before, in quarters of a node, then runs the conversion's own node blend and bin choice, so a later conversion of the same counts returns 19661 (1.20 V) to within half an offset step. The result on code is {position[4:0], offset[9:0]}, with the offset in steps of 16 LSBs, (19661 minus the untrimmed code, plus 8) shifted right by 4, held to -512 to 511 steps (-500.0 to +499.0 mV). status bit 0 reports an offset held at a limit, or a point below node 0 or past node 7. The system stores the 15 bits and drives them back on proc_code and offset for every later conversion, which blends the tables of the two nodes on either side of the position by its fraction. The fine window is the recommended calibration, since its quantisation is about eight times smaller (section 3, model rows); the fast window is what the whole-circuit rows use.

### 4.3 Power-down

With enable low, or once window_done has risen, the three headers are off and each headed rail is pulled to VSS by an NMOS on its header's gate, so the off state does not depend on leakage or on how long the channel was off. rails_low, a NAND3 of the three rails through two delay cells, holds the ring taps, the buffers' outputs and the dividers' state at 0 until all three rails are up, and closes those holds again only once a rail has fallen, so no hold pulls against a node that its rail still drives. Every start therefore begins from one state, and the first divided edge comes at the same time after any off-time (startup bench, section 3). The channels then draw only leakage. The controller's clk passes the kit's clock-gate cell, which is closed while enable is low and from the edge that raises done until enable falls. Only the enable synchroniser and the gate enable stay on the free clock. The ring-domain registers are cleared while ring_en is low, and their clocks are stopped.

### 4.4 Timing

The timing of a conversion in clk cycles at 50 MHz is given in the following table, from the RTL bench (`signoff sim signoff/railmeter.toml rtl`, which counts clk edges from the rise of enable to the edge that raises done). The typical column has a reference period of 12.5 ns and counts of the tt node at 1.20 V. The worst-case column has the slowest reference that the bench allows (16 ns, above the 15.9 ns that the slow corner reaches at 1.08 V), the longest bin path and, for a calibration, the whole node search. At the typical corner and 1.20 V the divided reference period is 10.8 ns, and the window scales with it. The whole-circuit benches take their slot lengths and read times from the worst-case counts, which `make cycles` writes into benches/ctrl_cycles.inc and which the RTL bench compares with its own run.

| Phase | clk cycles, typical | clk cycles, worst case |
|---|---|---|
| enable to window start | 11 to 13 | |
| window, fast | 128 reference periods (80 cycles) | 103 |
| window, fine | 1024 reference periods (640 cycles) | 820 |
| window end to counts held | about 4 | |
| fast conversion, enable to done | 299 | 322 |
| fine conversion, enable to done | 859 | 1044 |
| fast calibration, enable to done | 414 | 473 |
| fine calibration, enable to done | | 1194 |
| time-out (a ring that never starts), enable to done with code 0 | 4098 to 4099 | |

Every conversion makes five bin probes (four trials of the binary search and one more bin of the interpolation), so the length of its arithmetic barely depends on the part or the temperature. A calibration adds a search of up to eight node curves.

## 5. Integration

### 5.1 Trim storage

The calibration result is one 15-bit word, {position, offset}, to be kept in fuses or non-volatile memory and fed back on proc_code and offset. Positions 0 to 28 are in use; the kit's ss, tt and ff corners calibrate to within half a node of positions 8, 16 and 24 (rounded coordinates 0, 2 and 4). A stored word whose status had bit 0 set is a part at or beyond the ends of the tables, and a system should treat its conversions with care. The offset is applied after the table arithmetic, so a wrong word moves every later code by the offset error and may blend the wrong process tables. An erased store (all ones) reads as position 28 and offset -1 step and is not flagged; it is for the system to know that a word was never written.

### 5.2 Timing constraints

flow/railmeter_ctrl.sdc constrains the controller. clk is 20 ns. ref_clk, r1_clk and r2_clk are the divided ring clocks, constrained at 2.5 ns (400 MHz), which every divided ring period over the specification's range must exceed (section 3, rows on the shortest divided period). The four clocks are asynchronous groups: flags cross through two-flop synchronisers, and the counts are copied only after the flags show them static. enable and ring_en are asynchronous clears and are false paths. Both Liberty corners (1.08 V, 125 C and 1.32 V, -40 C) are timed with a 5% derate, one corner at a time. They span the VMON range, so the controller may share the monitored rail.

The kit's stock OpenROAD flow routes railmeter_ctrl with no violation, in 68020 um² of cells (6069 cells without filler), with 0.103 ns of setup and 0.220 ns of hold slack at the slow Liberty corner and 1.474 and 0.050 ns at the fast one (flow bench of the clean-clone CI run of commit 636d8ec, two threads; flow description, section 4).

### 5.3 Supply

VMON is both the monitored rail and the supply of the channels. The channels draw about 131 uW at 1.20 V, 27 C, typical (power bench, clean-clone CI run of commit 891dfd2, extracted rings), while a window is open, with edges at up to 400 MHz from three rings. That figure holds with one kit gate input (sg13g2_buf_1) on each divided clock and on ring_en; the controller's clock tree and any wiring on those nets add their switching power to it, so a supply sized for the monitor takes the channels' figure plus the load that the integration puts on the four outputs. With 60 fF more on each divided clock the power bench read 176.1 uW at the same point (one run at tt on a copy of commit 95be169 with three capacitors added to the bench, extracted rings). The measurement is of the rail at the monitor's own pins, averaged over the window (about 11 us fine, 1.4 us fast at typical), so the monitor should sit where the droop is to be measured, with its own VMON and VSS straps to the grid. The source impedance of the rail is part of the reading: the whole-circuit benches drive VMON through 5 Ohm.

### 5.4 Placement

The drawn core keeps the three rings side by side in one orientation so that they share process and temperature gradients, and their ratio, not their absolute speed, carries the voltage. The monitor should not straddle a strong thermal gradient or a well boundary of the digital array. Headers, buffers and dividers are placed next to the core, and the divided clocks should be routed as short, shielded nets to railmeter_ctrl.

## 6. Layout

The drawn core rm_rings is shown below. It measures 67.20 by 28.09 um (1887.6 um²), with the three rings side by side, and passes the kit's DRC deck with no error and matches its schematic in LVS (`signoff run signoff/rings.toml`). layout/rm_rings.py places the kit's PCells, with dummy stages at both ends of each ring and substrate ties within 2 um of every N+ area. R1's inverters are 1.2/2.4 um, four times the gate area of the first drawing, for half the period spread, and its three resistors are five legs of 15.1 um each, folded; the legs of one resistor lie side by side, so that close neighbours swing in phase, and the groups of other phase and the dummy legs are spaced 3.0 um apart, with no grounded metal beside a leg (design note on R1's leg order). The layout description gives the floorplan and the matching in full.

![rm_rings](rm_rings_layout.png)

## 7. Typical curves

The curves below come from the behavioural model on the extracted rings, drawn by doc/figures.py (`make figures`) from the nominal ring tables of the model bench at each corner (tests/cases/model_ring_table_*.csv) and from the population bench's test parts.

Conversion error against VMON after one fine trim at 1.20 V and 27 C, in the fine window (solid), the fast window (dashed) and without quantisation (dotted):

![error against VMON](figures/error_vs_vmon.png)

Divided ring periods against VMON at 0, 27 and 85 C:

![ring periods](figures/ring_periods.png)

Fine-window error over the test population of process draws, after a fine trim at 0 C and at 85 C:

![population error](figures/population_error.png)
