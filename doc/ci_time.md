# CPU time of a CI run

## 1. Budget

CI may run on a machine of two cores, where a run must end within two hours. A whole run of .ci/run is therefore kept within 100 minutes of wall time when pinned to two cores (`taskset -c 0,1 bash .ci/run` on a clean clone) and within 11500 CPU seconds as .ci/run prints them. signoff runs the corners and samples of a bench side by side, one ngspice thread each, and the Makefile passes it `-j $(nproc)`, so a pinned run starts no more simulations than it has cores and no bench waits past its time-out for a core. The whole-circuit decks are the longest runs, because the ring edges set their time step, so the rings run only for their window.

## 2. Before the cuts

The following table gives each bench's runs and CPU seconds from the clean-clone CI run of commit 6036e74 (empty HOME, 8 cores), as the benches print them (cpu_s). Other simulations shared the machine during that run, which took 3263 s of wall time and 14738 CPU seconds and ended on SIGNOFF FAIL: the population bench and the three calibrate runs at 42 C passed their time-outs of 15 and 10 minutes and gave no value, so their CPU time is missing from the table.

| Bench | Runs | CPU s | CPU s a run |
|---|---|---|---|
| convert | 3 | 4084 | 1184 to 1564 |
| flow | 1 | 2974 | |
| model | 27 | 2945 | 83 to 166 |
| calibrate, 0 and 85 C | 6 | 1807 | 267 to 325 |
| calibrate, 42 C | 3 | stopped at the time-out | |
| rings | 60 | 1105 | 16 to 20 |
| population | 1 | stopped at the time-out | |
| faults (rppd_short 134, no_rail_pulldown 55, the others 20) | 12 | 209 | |
| divider, power, startup, standby, split_leg, rtl | 23 | 181 | |
| rings_core (drawn core) | 3 | 12 | 4 |

## 3. After the cuts

The following table gives the same figures from the clean-clone CI run of commit 636d8ec (empty HOME), pinned to two cores with `taskset -c 0,1 bash .ci/run`. Two single-core ring studies ran on other cores of the machine during it. The run took 5200 s of wall time (86.7 minutes) and 10030 CPU seconds as .ci/run printed them, and exited with 0 on SIGNOFF PASS for the drawn core and SIGNOFF OPEN for the monitor, whose failing items are all on the pending list. The CPU seconds of the benches add up to 9866; pytest, the builds, the extractions and signoff itself take the rest.

| Bench | Runs | CPU s | CPU s a run |
|---|---|---|---|
| convert (tt, ss_cold, ff_hot) | 3 | 4006 | 1313, 1189 and 1504 |
| calibrate, 0 and 85 C | 6 | 1987 | 299 to 376 |
| model | 27 | 1984 | 63 to 92 |
| flow | 1 | 998 | |
| population | 1 | 397 | |
| faults (six planted faults, their reruns) | 13 | 151 | |
| rings (range points) | 12 | 146 | 8 to 16 |
| divider, power, startup, standby, split_leg, rtl | 23 | 174 | |
| ring_process (process code at 42 C, rings alone) | 3 | 24 | 7 to 9 |

The run meets the 100 minutes and the 11500 CPU seconds, and passes the 10000 CPU seconds that the budget keeps for the rows still to come by 30 s, so that target stays open in signoff/pending. The convert bench holds 40% of the time in four ring windows a corner, each about as long as a calibrate run, and the flow bench takes 998 CPU s against its own 6 CPU-minutes. The cuts and the attempts that were not kept are given in the design note on the CPU time of the benches.

## 4. After R1's resize

R1's inverters went to 1.2/2.4 um and the header to 60 um (design note on the ring resize), and the change added the rows r1_period_spread (8 ring runs at tt), header_drop (two more power runs), pulling_r1 and pulling_r2 (two runs of two transients each) and the planted fault r1_narrow_inverters. The clean-clone CI run of commit 891dfd2 on 8 cores (empty HOME) took 2013 s of wall time and 11778 CPU seconds as .ci/run printed them and exited with 0. The same code pinned to two cores (clean-clone run of commit fb73838, whose only difference made the planted rppd fault read nothing and fail the run) took 6024 s and 11457 CPU seconds, while other simulations ran on the machine's other six cores; every figure of the two runs is the same. The benches' CPU seconds of the 8-core run:

| Bench | Runs | CPU s | Before (commit 636d8ec) |
|---|---|---|---|
| convert (tt, ss_cold, ff_hot) | 3 | 4693 | 4006 |
| model | 27 | 2410 | 1984 |
| calibrate, 0 and 85 C | 6 | 2272 | 1987 |
| flow | 1 | 840 | 998 |
| population | 1 | 420 | 397 |
| faults (seven planted faults, their reruns) | 21 | 294 | 151 |
| rings (range points and 8 spread samples) | 20 | 228 | 146 |
| power (tt twice, ss_cold, ff_hot) | 4 | 159 | in the line below |
| pulling | 2 | 67 | new |
| divider, startup, standby, split_leg, rtl | 22 | 159 | 174 with power |
| ring_process | 3 | 23 | 24 |

The whole-circuit and ring decks take 14 to 21% more CPU than before at the same runs, from the resized channels alone, since the rows added run other benches; the new rows and the fault add about 400 CPU s. The run misses the 10300 CPU seconds that the budget keeps after this change (10000 and 300) and, on 8 cores, the 11500 CPU seconds of CI; pinned to two cores with the machine loaded it took 100.4 minutes against 100. All three stand open in signoff/pending; the cut that the next change needs is in the convert, calibrate and model decks, which hold 81% of the time.

## 5. With the corner crossings

The population bench gained two test parts (ss with res_bcs and ff with res_wcs), and the tables gained members that reach them; no deck of the other benches changed. The clean-clone CI run of commit fcb86aa on 8 cores (empty HOME) took 2181 s of wall time and 13238 CPU seconds as .ci/run printed them and exited with 0. The benches' CPU seconds as they printed them:

| Bench | Runs | CPU s | Commit 891dfd2 |
|---|---|---|---|
| convert (tt, ss_cold, ff_hot) | 3 | 5188 | 4693 |
| model | 27 | 2580 | 2410 |
| calibrate, 0 and 85 C | 6 | 2685 | 2272 |
| flow | 1 | 922 | 840 |
| population | 1 | 633 | 420 |
| faults (seven planted faults, their reruns) | 21 | 316 | 294 |
| rings (range points and 8 spread samples) | 20 | 247 | 228 |
| power | 4 | 157 | 159 |
| pulling | 2 | 70 | 67 |
| divider, startup, standby, split_leg | 21 | 169 | 159 with rtl |
| rtl | 1 | 11 | in the line above |
| ring_process | 3 | 27 | 23 |

The population bench's two added parts account for about 210 CPU s. The convert, calibrate and model decks read 7 to 18% more than in the run of commit 891dfd2 with the same decks, rings and counts (the controller's tables enter them only through the co-simulated logic), so that share comes from the load on the machine rather than from the change; the runs of commits ee0e2a0 and 891dfd2, whose rows read the same figures, took 10010 and 11778 CPU seconds. The figure misses the 11500 and 10300 CPU seconds, and no two-core pinned run of this code was made; both stand open in signoff/pending.

