# R2 divided clock faster than the ring clock constraint

At the fastest crossing (ff, 1.32 V, 0 C) the rings bench gave a divided R2 period of 2.386 ns against the 2.5 ns ring clock period of the controller's constraints, with the drawn rings extracted (capacitance only) and either passive corner (`make crossings`, runs ff_hot_1_32_0 and ff_res_wcs_1_32_0). The same bench on the ring schematics of the commit before the drawn core, which carried wire estimates of 1.0 to 1.5 fF per node, gave 2.643 ns there, and the reference moved by less than 0.5% between the two. The drawn R2 therefore runs about 10% faster than the schematic that it was sized on. The hv lengths were raised from 0.52 to 0.54 um (nmos) and from 0.47 to 0.50 um (pmos), which balances the two bounds of R2. The same runs on the redrawn core then gave 2.643 ns at ff, 1.32 V, 0 C, and a smallest R1 or R2 ratio of 1.577 over 8 mismatch samples at ss, 1.08 V, 0 C (`signoff sim signoff/railmeter.toml rings --corner ff_hot --at vdd=1.32 --at temp=0` and `--corner ss_cold --at vdd=1.08 --at temp=0 --samples 8`, extracted rings). A length of 0.545 um put the contacts off the 5 nm grid and failed DRC, so the lengths stay on a 10 nm step. The tables were regenerated from the redrawn rings.
