# Ring-alone runs of the model agreement stopped in start-up

The convert bench simulates the rings alone at the four rail steps of the whole-circuit run, so that the model can replay the logged windows with their periods. With the whole-circuit deck's settings (reltol 5e-4, 1 ns largest step) every copy of that run stopped with "Timestep too small ... trouble with node vmon" between 14 and 24 ns, in the rings' start-up, at tt, 1.20 or 1.32 V: first with a 0.5 Ohm source and the run starting from 0 V (uic), then from an operating point with enable low, then with the whole circuit's 5 Ohm source, and again with a 200 ps largest step. The channel benches start from 0 V at reltol 1e-4 and a 10 or 20 ps step and never met it.

Fix: the ring-alone runs start from the operating point with enable low, as the whole circuit does, use its 5 Ohm source, supply steps and reltol 5e-4, and take a 50 ps largest step. Inside the whole circuit's windows the ring edges hold the step near 33 ps (design note on the whole-circuit runs near signoff's time limit), below either cap, so the two runs solve the windows alike. All four points then ran through at tt (16.8 CPU seconds in all, on the netlists and windows of the clean-clone CI run of commit 0a02f3c).
