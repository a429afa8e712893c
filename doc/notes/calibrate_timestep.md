# Calibration run stopped inside its window

The first CI run of the calibrate bench on the extracted rings stopped at tt, 1.20 V, 85 C with "Timestep too small" at 1.073 us, inside the calibration window, so the process_code row got no value (`signoff run signoff/railmeter.toml`, clean clone). The same deck stopped at the same time with itl4=100, maxord=2 or minbreak=1e-13, and ran through with reltol=5e-4 or with a 190 ps step cap, so the stall is a Newton failure of the deck's loose tolerance (reltol=1e-3) at one edge rather than a fault of the circuit. The deck now runs at reltol=5e-4, which costs about 20% more CPU, and `signoff sim signoff/railmeter.toml calibrate` then returned codes 2, 0 and 4 at tt, ss_cold and ff_hot at 0 and 85 C, in 330 to 420 CPU seconds a run.
