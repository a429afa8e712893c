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
