# The corner crossings read 42 mV fine on the tables of the process coordinate

ss with res_bcs and ff with res_wcs pair a MOS corner with the opposite rppd corner. The population bench had judged only tt with either rppd corner, so no conversion at these two crossings had been judged on the tables of the process coordinate. With both added as test parts, kept out of the fit, the population bench (`signoff sim signoff/railmeter.toml population --corner tt`, commit 1245347 with the two parts added, extracted rings, trims at 1.20 V at 0 and 85 C) read:

| Part | Coordinates of the fine trims at 0 / 85 C | Fine | Fast, fine trim | Fast trim | M's change, 0 to 85 C |
|---|---|---|---|---|---|
| ss_res_bcs | -1.75 / -2.00 | -42.17 mV | -44.55 mV | -42.60 mV | +0.0828 |
| ff_res_wcs | +5.00 / +5.00 | +34.98 mV | +34.98 mV | +34.98 mV | +0.1773 |

against 30 mV fine and 50 mV fast. The worst reading is ss_res_bcs after the trim at 0 C, read at 1.32 V and 85 C.

Cause: the rppd corner moves R1 against the MOS corner by about two nodes along the coordinate (tt_res_bcs lies near +1, tt_res_wcs near +3), so ss with res_bcs calibrates at node 0 (coordinate -2) and ff with res_wcs at node 7 (+5), where it is held. No training member lies past -0.4 or +4.4, so nodes 0, 1 and 7 are the second-difference extrapolation of the nodes inside, and their temperature slope of M is not that of the parts that calibrate there: M's change from 0 to 85 C is 0.083 at ss_res_bcs and 0.177 at ff_res_wcs, against 0.096 at ss and 0.153 at ff.

Fix: training members that reach the end nodes, and a lighter smoothing, so that nodes 0, 1 and 7 follow parts that calibrate there. The two corner crossings themselves stay out of the fit and are judged by rows of their own (population_corner_crossing_fine_error, _fast_error, _fast_trim_error). Three attempts, each judged by the population bench's arithmetic on the extracted sweeps of the two crossings and tt_res_bcs at 1.08, 1.20 and 1.32 V and 0 and 85 C, with fine trims at 1.20 V at 0 and 85 C (on the full grid of the sweeps, with trims at 0, 28, 57 and 85 C, attempt 1 read +26.07 mV at ff_res_wcs):

| Attempt | Added to the fit | ss_res_bcs fine | ff_res_wcs fine | tt_res_bcs fine |
|---|---|---|---|---|
| 1 | ss_res_typ, ff_res_typ, mid_ss_res_bcs, mid_ff_res_wcs (no mismatch members) | +5.38 mV, coordinate -2.00 | +11.42 mV, held at +5.00 | +32.91 mV |
| 2 | also the flavour crossings: lv at ss or ff with hv at tt, hv at ss or ff with lv at tt, each with the rppd corner opposite to the MOS corner | -12.02 mV, -1.25 | -5.90 mV, +4.75 | +33.45 mV |
| 3 | the same with the mismatch members, second-difference weight 1.0, 0.3, 0.1, 0.03 | -12.57, -7.44, -6.58, -5.91 mV | +6.60, -10.60, -12.62, -12.86 mV | +32.60, +30.34, +27.96, +26.50 mV |

The coordinate follows the hv corner more than the lv one: hv at ss with lv at tt and rppd at bcs lies at -2.05, past node 0, and hv at ff with lv at tt and rppd at wcs at +5.06, past node 7, so the end nodes now have members on both sides of the crossings. Of the weights of attempt 3, 0.1 was kept: 0.03 read 1.5 mV less at tt_res_bcs but a larger three-sigma figure at ss_cold and ff_hot (11.55 and 14.76 mV against 10.01 and 14.15 mV, model bench with 8 samples at each corner). The refusals of the table generator (anchor codes at every degree, node order at every degree) pass with it.

Run after the fix, tables of commit fcb86aa: the population bench (`make figures`) read 6.77 / 11.64 mV fine at ss_res_bcs / ff_res_wcs, coordinates -1.25 / +4.50, inside the end nodes, and 27.96 mV fine at tt_res_bcs, the largest of its eight parts; the model bench 3.65 / 5.73 / 7.82 mV fine on samples 1 to 8 and 4.58 / 10.01 / 14.15 mV at three sigma at tt / ss_cold / ff_hot; the held-apart draws 11.28 mV; process_code_42c exact at every corner; the RTL bench no failures with the vectors regenerated; the flow 6133 cells with every slack positive (hold at the fast corner 0.062 ns). The clean-clone CI run of commit fcb86aa read the same figures and exited with 0.
