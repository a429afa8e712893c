# Whole-circuit runs near signoff's time limit

The clean-clone CI run of commit f718567 on the landing machine ended with exit 2 after 1809 s: SIGNOFF PASS for the drawn core, and the monitor's spec step failed on an item that is not on the pending list, while the faults passed. Only the tail of that log was kept, and it does not name the item. The same commit had passed twice on this machine. There the convert run at ff_hot took 1464 s of wall time against the bench's limit of 30 minutes (1800 s, the most that signoff allows), and the calibrate run at ff_hot, 85 C took 500 s against its 10 minutes. The landing run used 9223 CPU seconds where the two runs here used 6971 and 7682, so its machine was about 20% slower or more loaded. At that rate both runs pass their limits, and a run that is stopped gives no value, which fails its row. This is the likely cause. It was not confirmed, because the failing lines were not kept.

Where the time went (ngspice `rusage all` on copies of the ff_hot convert deck, 0 to 4 us): inside a window the rings held the step near 33 ps, 6150 accepted points per 200 ns, and the window cost about 150 CPU seconds per microsecond. Between windows nothing switched but the controller's clock, yet there were 1320 points per 200 ns: the clock came from an analog pulse source through a kit buffer, and each of its edges forced a run of small steps. A 1 ns largest step alone changed nothing (the clock edges still set the steps), and `set xtrtol` of 2 to 7 in place of the XSPICE trtol of 1 stopped every run with "Timestep too small" between 417 ns and 1.38 us. 

Fix: the harness makes the controller's clock with an XSPICE digital oscillator (d_osc, 50 MHz, rising at 10 ns as before), which puts no point into the analog solution, and the two whole-circuit decks take a 1 ns largest step. Between windows the points fell to one per nanosecond. `signoff sim signoff/railmeter.toml convert` and `calibrate` (extracted rings, one run per corner) then took 848, 756 and 978 CPU seconds for convert at tt, ss_cold and ff_hot (was 1264, 1169 and 1458) and 285 to 326 s for calibrate (was 392 to 497), with the same process codes. The convert errors became 4.74, 1.07 and 6.89 mV (were 3.33, 2.70 and 4.15): the stored offset at tt moved from -21 to -44 LSB, and at ff_hot the 1.32 V code moved by 45 LSB while the other two codes did not change, which is a step of one count in the fast window. The ss_cold figure of 1.07 mV against 50 mV made signoff ask whether the unit prefix was lost, so the convert bench lists err_max_mv in as_printed.

The clean-clone CI run of commit 18eac65 then took 1033 s of wall time and 5198 CPU seconds on 8 cores and exited with 0; its convert runs took 722 to 935 CPU seconds and its calibrate runs 233 to 304, with the same figures as the `signoff sim` runs above.

A mismatch run at ss_cold then stopped at reltol=1e-3 (design note on the whole-circuit run stopped under one mismatch draw), so the convert deck runs at reltol=5e-4 since commit 25b3e9c. Its clean-clone CI run took 1066 s of wall time and 4988 CPU seconds and exited with 0; the convert runs took 782 to 1028 CPU seconds (limit 1800 s of wall time) and read 3.15, 2.63 and 7.29 mV, and the calibrate runs took 196 to 260 s (limit 600 s).

With the defined power-down state (more devices in the buffers, dividers and headers, two delay cells and a NAND3), the clean-clone CI run of commit ceadeac took 2950 s of wall time and 16027 CPU seconds; its convert runs took 1660 and 1511 CPU seconds at tt and ss_cold, and the one at ff_hot had not finished after 30 minutes and gave no value. A profile of an 80 ns channel deck at tt (no controller) read about 19 to 22 CPU s against 15.5 s with the former buffer, divider output and no delay cells, runs in parallel, so the power-down circuits cost about a quarter of each time point there. Alone on the machine, `signoff sim signoff/railmeter.toml convert --corner ff_hot` on commit 97a1ebc took 1749 CPU seconds and 29 minutes of wall time (3.59 mV). The convert bench's time-out is now 45 minutes, which signoff accepts, and the CPU budget stays open in signoff/pending.

The clean-clone CI run of commit 955a5d8, with the flow's fill after routing and a 45-minute convert time-out, took 2955 s of wall time and 16749 CPU seconds on 8 cores and exited with 0; convert at ff_hot took 1764 CPU seconds (3.59 mV) and the flow of the former controller 2979. The cuts that brought a whole run onto two cores are given in the design note on the CPU time of the benches and in the CPU time description.
