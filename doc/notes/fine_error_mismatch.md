# Fine error under mismatch at the fast corner

The first runs of the model bench (`signoff sim signoff/railmeter.toml model --corner X`, extracted rings, 8 mismatch samples a corner, a fine trim at 1.20 V at every 5 C from 0 to 85 C and conversions on a 10 mV by 5 C grid) read a worst fine error of 8.2 mV at tt and 28.9 mV at ss_cold, but 43.3 mV at ff_hot, where three of the eight samples passed the specification's 30 mV. The fast window read at most 44.4 mV against 50. The quantisation-free run read the same to within 0.5 mV, so the error is the tables', not the counts'.

In the two worst samples (2 and 3) a trim at 60 to 85 C returned process code 3 instead of 4, and a later conversion at 1.32 V, 0 C read 42 to 43 mV high. With the code forced to 4 the same samples read 27 mV. The calibration weighed the distance across the code curves eight times the distance along them (CROSS_WEIGHT = 3), and the mismatch of these samples moved them across the curves, towards code 3.

Attempts, each judged through the bit-exact arithmetic on the 27 ring tables of those runs (three corners, nominal and 8 samples), on the training sweep (the 17 training parts, and draws 11 and 12, which were simulated beside them but left out of the fit) and on the population bench's six test parts:

1. The committed tables and search: 43.3 mV on the model tables, 35.1 mV on the training sweep (draw 12; draw 11 read 32.5 mV, the training parts at most 24.6 mV), 23.6 mV on the test parts.
2. Every search setting of R1_WEIGHT, CROSS_WEIGHT (0 to 3) and TILT (even values) on the same tables: the best read 31.0 mV on the model tables, with CROSS_WEIGHT 0 (TILT 0 to 10), 1 (TILT 0 to 8) or 2 (TILT 0), while the training sweep and the test parts kept 35.1 and 23.6 mV and ss, tt and ff still calibrated to codes 0, 2 and 4 at 0 and 85 C in both windows with either rounding of each count. The tables were then refitted with CROSS_WEIGHT = 0, so that the fit places its training parts by the controller's own search (`make tables`), which gave the same three figures; the held-apart draws 201 to 208 moved from 15.7 to 16.7 mV fine (`benches/population.py --sweep` on their sweep). This is the committed design.
3. The same model tables with the process code forced, one code at a time, and the offset from the trim: the ff_hot samples read 18 to 31 mV with code 4 and 18 to 27 mV with code 6, and no code meets 30 mV for sample 1. No search setting can therefore bring that sample within 30 mV with the present tables. The nominal ff part, an anchor of code 4, already reads 24.6 mV (at 1.08 V, 85 C after a trim at 0 C), which is the tables' fit: one parabola of V against M and one R1 line per temperature bin, over the members of the code.

The row stays open in signoff/pending with its best figure. A refit of the tables on a training population that holds mismatch samples of the fast corner, or a finer split of codes near ff, was not tried; both need the population sweep (`make -j3 population`, about an hour) and a new package, and the latter changes the locked process codes of the corners.

## Attempt 3: process coordinate and tables refitted with mismatch members

The process code became a coordinate with two fraction bits along the cross distance that a 1.20 V calibration observes, with eight nodes in order, ss, tt and ff pinned at coordinates 0, 2 and 4, and a conversion blending the two neighbouring nodes (calibration description, sections 2 to 4). The tables were fitted from the extracted rings over the training sweep with mismatch samples of the corners as members.

The first fit took samples 1 to 16 of each corner as members, which included samples 1 to 8 that the fine_error row judges. Model bench runs with 24 samples (`signoff sim signoff/railmeter.toml model --corner C --samples 24`, extracted rings, schematic peripherals of the power-down design) read, in the fine window with jitter:

| Corner | samples 1 to 8 (members) | samples 17 to 24 (outside the fit) | 3-sigma of 1000 model-level draws |
|---|---|---|---|
| tt | 9.21 mV | 17.93 mV | 34.55 mV |
| ss_cold | 14.15 mV | 12.20 mV | 26.49 mV |
| ff_hot | 16.98 mV | 37.18 mV | 41.21 mV |

so the row read well only on the samples that shaped the tables, and two of the eight samples outside the fit at ff_hot passed 30 mV. The held-apart sweep (`make -j3 held-apart RING_NETLISTS=build/extracted`) read 45.17 mV fine for draw_205, the other seven draws at most 16.96 mV.

The committed fit takes samples 9 to 24 as members (mk/population.mk, TABLE_MEMBERS), so samples 1 to 8 stay outside it, and the spreads of the model-level draws come from all 24 samples (`make ring-spread`). The two fits were compared through the model's own functions (evaluate and monte_carlo of model/rm_model.py, on the 7 by 9 grid of the Monte Carlo without jitter, trims at five temperatures) on the ring tables of the same runs, and a third fit with 14 more global draws (draw_11 to draw_24) in the sweep was tried as well:

| Fit | samples 1 to 8, worst corner | 3-sigma, tt / ss_cold / ff_hot | held-apart sweep |
|---|---|---|---|
| members 1 to 16 | 16.8 mV (members) | 34.5 / 26.2 / 40.6 mV | 45.2 mV |
| members 9 to 24 (committed) | 14.3 mV (outside the fit) | 32.1 / 26.7 / 33.8 mV | 44.0 mV |
| members 9 to 24, draws 1 to 24 | 15.7 mV (outside the fit) | 27.8 / 28.0 / 38.2 mV | 42.9 mV |

The committed fit has the smallest worst 3-sigma figure. Draws 11 to 24, outside its fit, read up to 39.1 mV (draw_24). With the spreads of all 24 samples, whose ff_hot spreads take in samples 17 and 19, and with jitter, the model bench read 35.31, 27.69 and 43.03 mV at three sigma at tt, ss_cold and ff_hot, and the fine_error row 8.19, 14.28 and 14.29 mV on samples 1 to 8 (clean-clone CI run of commit ceadeac).

## What limits the coordinate

One calibration point cannot tell a part's process from its rings' mismatch. With the committed fit, the mismatch samples of one corner spread over 1.7 nodes of the coordinate (ss_cold samples from -1.39 to +0.30, generator's member list), while a whole node separates ss from the midway point. With the first fit, a 3-sigma shift of R2 alone moves the nominal ff part from position 24 to 20, one node, and R1 down with R2 up by 3 sigma each moves the nominal tt part from position 16 to 7 to 12, by a different amount at each trim temperature; the latter reads 57 mV. The parts that read worst (mismatch samples 17 and 19 at ff_hot, global draws 21, 22 and 24 and held-apart draw_205, all between ss and tt) are those whose coordinate drifts by half a node or more between trims at 0 and 85 C, that is whose temperature slope of M lies off the line of the nodes. A table along one coordinate cannot serve them, however it is fitted.

The same limit shows in the population bench's rows, which the code-based tables met (19.27 mV fine, clean-clone CI run of commit 8d3fc8e): the passive crossing tt_res_bcs, which had a code and tables of its own, is now a training member, and its coordinate drifts from +1.25 to +0.50 between trims at 0 and 85 C, so it reads 44.01 mV fine and 57.08 mV after a fast trim (`signoff sim signoff/railmeter.toml population`, committed tables; the first fit read 45.8 mV on the training sweep's copy of the part). Weighting the sweep parts four or sixteen times the mismatch samples in the node fit, and pinning node 3 to tt_res_bcs, were tried; the generator refused every such fit with the smoothing of 1 or 3 (nodes 0 and 1 out of order), and with a smoothing of 10 and weight 4 tt_res_bcs read 55.8 mV. Both population rows stay open in signoff/pending.

The row fine_error (samples 1 to 8) is met at every corner. The own row model_fine_error_3sigma stays open in signoff/pending with its best figure, and so does the held-apart sweep against its 20 mV target. The next step is in the rings, as the plan has it for this case: a smaller process spread of M's temperature slope (R1's and R2's temperature coefficients made to track across process), and smaller ring mismatch (larger R1 and R2 devices), measured first on short schematic runs of the population, then drawn and refitted.

## After R1's resize

R1's inverters went to 1.2/2.4 um (design note on the ring resize), and the training sweep, the ring spreads and the tables were rerun on the new extraction (`make -j3 population`, `make ring-spread` and `make tables`, all with RING_NETLISTS=build/extracted). The mismatch samples of one corner now spread over about 0.8 of a node, and the three-sigma figure of the model bench reads 6.11 / 8.93 / 11.03 mV at tt / ss_cold / ff_hot against 35.31 / 27.69 / 43.03 mV before (`signoff sim signoff/railmeter.toml model --corner C --samples 0`, commit fb73838), so the row model_fine_error_3sigma is met at every corner.

The resize leaves R2, which sets M's temperature slope, as it was, and the drift along the coordinate stays. Measured with `benches/population.py --sweep`, which prints M's change at 1.20 V from 0 to 85 C and each part's drift between its coldest and hottest trim: before the resize, on the committed tables of that time, tt, ss, ff and tt_res_wcs read 0.126, 0.085, 0.151 and 0.134, with drifts of 0 to 0.25 node (the training sweep of the old rings, those four parts); after it, the 17 training parts read 0.096 (ss) to 0.153 (ff) and drift by up to 0.75 node (draw_4, +0.25 to -0.50 over trims at 0, 28, 57 and 85 C). tt_res_bcs drifts from +1.25 to +0.75 between trims at 0 and 85 C (from +1.25 to +0.50 before) and reads 30.65 mV fine in the population bench (44.01 mV before), 0.65 mV over the row's 30 mV; the other five test parts read at most 18.91 mV.
