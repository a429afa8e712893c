# The corner crossings read 42 mV fine on the tables of the process coordinate

ss with res_bcs and ff with res_wcs pair a MOS corner with the opposite rppd corner. The population bench had judged only tt with either rppd corner, so no conversion at these two crossings had been judged on the tables of the process coordinate. With both added as test parts, kept out of the fit, the population bench (`signoff sim signoff/railmeter.toml population --corner tt`, commit 1245347 with the two parts added, extracted rings, trims at 1.20 V at 0 and 85 C) read:

| Part | Coordinates of the fine trims at 0 / 85 C | Fine | Fast, fine trim | Fast trim | M's change, 0 to 85 C |
|---|---|---|---|---|---|
| ss_res_bcs | -1.75 / -2.00 | -42.17 mV | -44.55 mV | -42.60 mV | +0.0828 |
| ff_res_wcs | +5.00 / +5.00 | +34.98 mV | +34.98 mV | +34.98 mV | +0.1773 |

against 30 mV fine and 50 mV fast. The worst reading is ss_res_bcs after the trim at 0 C, read at 1.32 V and 85 C.

Cause: the rppd corner moves R1 against the MOS corner by about two nodes along the coordinate (tt_res_bcs lies near +1, tt_res_wcs near +3), so ss with res_bcs calibrates at node 0 (coordinate -2) and ff with res_wcs at node 7 (+5), where it is held. No training member lies past -0.4 or +4.4, so nodes 0, 1 and 7 are the second-difference extrapolation of the nodes inside, and their temperature slope of M is not that of the parts that calibrate there: M's change from 0 to 85 C is 0.083 at ss_res_bcs and 0.177 at ff_res_wcs, against 0.096 at ss and 0.153 at ff.
