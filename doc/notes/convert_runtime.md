# Run time of the whole-circuit deck

The first convert deck ran with `tran 20p` and the project's reltol of 1e-4. The first 1.5 us at tt took 486 s of CPU (170,000 time points, 45,000 of them rejected), so the whole sequence of about 40 us would have run for hours. Over 90% of the time was the load of the PSP devices, and the d_cosim controller made no measurable difference (the same deck with the controller removed took as long). ngspice takes the step argument as the largest step, so 20 ps forced 75,000 points per 1.5 us. The deck now runs `tran 200p` with reltol=1e-3 on this bench alone, which took the same 1.5 us to 187 s. The whole sequence then took 1056 CPU seconds at tt (convert bench, schematic). The step control of this run makes R1's period up to about 0.6% slower than in the 10 ps channel sweeps that the tables come from (see the note on R1 and the time step), which is about 3 mV of readout and part of the convert bench's error.

Later the clock source was changed: the controller's clock now comes from a digital oscillator in the harness rather than an analog pulse source, and the deck takes a 1 ns largest step, which took the convert run at tt from 1264 to 848 CPU seconds (see the note on the whole-circuit runs near signoff's time limit).
