# Rings bench without an operating point under mismatch

The rings bench gave no figures for two of eight mismatch samples at ss_cold, 1.08 V (`signoff sim signoff/railmeter.toml rings --corner ss_cold --samples 8 --at vdd=1.08,1.2,1.32`, drawn rings, samples 2 and 5). ngspice failed gmin stepping and then the transient operating point. At time zero enable is low, so the three headed rails float on leakage alone, and with some draws the solver found no balance for them. The bench now starts its transient from 0 V (uic), which is the powered-down state that the channels reach anyway before enable rises at 2 ns. Sample 2 then ran and gave a divided reference period of 12.81 ns and ratios of 1.715 and 1.736 (ngspice on the same deck with uic), and sample 1, which converged either way, gave the same periods to 10 fs.
