# Whole-circuit run stopped under one mismatch draw

The convert bench under the seed 1 mismatch draw at ss_cold (`make convert-mismatch`, schematic rings of the commit before the drawn core, static-output divider) stopped at 665.6 ns with "Timestep too small", inside the calibration window. At that instant every divided clock and divider node was settled. The same deck ran past 800 ns with the former divider, with the new divider and no mismatch, and with the new divider, the same draw and a 190 ps step cap in place of 200 ps (ngspice on copies of the deck), so the stop is an accident of the step sequence and not a fault of the circuit. The recorded ss_cold run uses the seed 2 draw, which finished with 7.90 mV (`make MISMATCH_SAMPLE=2 build/channels-x/convert-mismatch/ss_cold/result.txt`). The convert bench's step and tolerance were left as they are, because CI's figures depend on them.

The same draw stopped again on the present design after the clock source change (digital oscillator, 1 ns largest step, reltol=1e-3): `make convert-mismatch CROSS_DIR=build/mm1` at ss_cold ended with "Timestep too small" at 29.39 us, inside the window of the 1.08 V conversion, after three conversions that had finished. Copies of that deck ran through with reltol=5e-4 (781 CPU s) and with a 500 ps largest step at reltol=1e-3 (637 CPU s), both with the same codes (p = 0, conversions 21610, 19661 and 17692). The calibrate deck had stopped in the same way at 1e-3 and runs at 5e-4, so the convert deck now runs at reltol=5e-4 as well, the tighter Newton tolerance rather than another step sequence.
