# railmeter mismatch in the error budget

## 1. Mismatch of the ring ratios

The architecture's error budget allows 6 mV for the mismatch that is left after the one-point trim at 1.20 V. Local mismatch moves R1, R2 and M = (R1 - R2)/R1 of each part away from the tables, but a fixed shift of M is removed by the trim's offset. What is left is the change of that shift between 1.20 V and the supply ends.

The spread at 1.20 V is given in the following table, from the rings bench (benches/rings.sp) with 8 mismatch samples at each corner's temperature, drawn rings (capacitance-only extraction) and schematic headers, buffers and dividers. The runs were `signoff sim signoff/railmeter.toml rings --corner C --samples 8 --at vdd=1.08,1.2,1.32`, and the nominal figures come from the same bench without mismatch (`--samples 0 --at vdd=1.08,1.14,1.2,1.26,1.32`, at 27 C for tt). The worst of 8 is the largest deviation of a sample from the nominal part.

| Corner | Temperature | R1 nominal | R1 sigma | R1 worst of 8 | R2 nominal | R2 sigma | R2 worst of 8 | M nominal | M sigma | M worst of 8 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 C | 2.0727 | 0.0226 (1.1%) | -0.0424 | 2.7515 | 0.0272 (1.0%) | +0.0553 | -0.3275 | 0.0162 | -0.0212 |
| ss_cold | 0 C | 1.7068 | 0.0195 (1.1%) | -0.0353 | 2.2151 | 0.0235 (1.1%) | +0.0472 | -0.2978 | 0.0162 | -0.0223 |
| ff_hot | 85 C | 2.7102 | 0.0272 (1.0%) | -0.0534 | 3.4438 | 0.0323 (0.9%) | +0.0665 | -0.2707 | 0.0151 | -0.0174 |

signoff applies mismatch on this kit by loading the kit's mismatch sections (mos_tt_mismatch, res_typ_mismatch and the like for the corner's process) in place of the plain corner sections, and by setting `.option seed=N` for sample N. A given seed gives the same draw at every supply, because the netlists differ only in the supply parameter, so each sample can be followed from 1.20 V to 1.08 and 1.32 V. The order of the samples by R1 was the same at the three supplies up to neighbouring swaps, which confirms this.

## 2. Readout error

M moves with VMON by the slope in the following table, taken at 1.20 V from the nominal runs at 1.14 and 1.26 V. Before the trim, the spread of M alone would move the code by the shift given (sigma and worst of 8). After the trim at 1.20 V, sample s reads wrong at VMON = V by

    dV/dM x ((M_s(V) - M_s(1.20)) - (M_nom(V) - M_nom(1.20)))

which is given for V = 1.08 and 1.32 V.

| Corner | dV/dM at 1.20 V | Shift before trim, sigma / worst | After trim at 1.08 V, sigma / worst | After trim at 1.32 V, sigma / worst |
|---|---|---|---|---|
| tt | -0.535 V | 8.7 / 11.3 mV | 0.92 / 1.21 mV | 0.88 / 1.29 mV |
| ss_cold | -0.448 V | 7.3 / 10.0 mV | 1.00 / 1.51 mV | 0.88 / 1.22 mV |
| ff_hot | -0.665 V | 10.0 / 11.5 mV | 0.89 / 1.35 mV | 0.84 / 1.22 mV |

The mismatch left after the trim is at most 1.5 mV in 8 samples at every corner, against the 6 mV line of the budget. Without the trim it would be up to 11.5 mV, so the trim is what keeps mismatch inside its line. The mismatch of R1 also moves the temperature estimate (1% of R1 is about 3.4 C at ss_cold), which the trim removes at 1.20 V in the same way, and whose residual over supply is not separated here. At ss_cold, 1.08 V, two of the 8 samples first failed their operating point (see the design note on the rings bench's start), so the 1.08 V samples there come from a later run of the bench, which starts from 0 V (`signoff sim signoff/railmeter.toml rings --corner ss_cold --samples 8 --at vdd=1.08`). Its sample 1 repeated the earlier run's figures.

The figures are from the schematic of every block but the rings, which are the drawn core's extraction. The slope is the nominal part's, and counter quantisation is not included. They were taken on the first drawing of the core, before R2's hv lengths were raised from 0.52 and 0.47 um to 0.54 and 0.50 um (see the design note on R2 at the fastest point), and were not repeated on the present core, whose mismatch rows CI runs at every corner.

## 3. Mismatch and the process coordinate

The figures above hold the process code or position fixed. Since the calibration places a part along the process coordinate from its own R1 and R2 at 1.20 V, ring mismatch also moves the position, by about a node for a 3-sigma shift of R2 at ff_hot, and the part is then read with the temperature slope of M of another node. That term, not the one of section 2, sets the model-level 3-sigma fine error of the model bench (design note on the fine error under mismatch, attempt 3).
