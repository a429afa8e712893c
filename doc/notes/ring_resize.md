# R1 and R2 resized for their mismatch

The model-level Monte Carlo read 35.3 / 27.7 / 43.0 mV at three sigma (tt / ss_cold / ff_hot) against 30 mV, and the spreads of the extracted rings in model/ring_spread.csv (24 samples at 1.20 V, 27 C) were 0.20% for the reference, 1.21 to 1.47% for R1 and 0.94 to 1.07% for R2. Halving R1's spread alone was expected to bring the three sigma to about 16.6 mV at tt and 24.0 mV at ff_hot (design review, M2). The targets were 0.65% for R1 and 0.50% for R2 at every corner, at the periods of the time.

## R1: four times the gate area

R1's inverters went from 0.30/0.60 um to 1.2/2.4 um at L = 0.13 um, four times the gate area, all of it in width so that the inverters' own delay, the part that their mismatch moves, keeps its small share of the period. The hold device grew with the stages from 0.15 to 0.60 um, since it pulls against the last stage while the rails come up.

The wider gates load each node more, so the resistors were cut and then set on the drawn ring, not on the schematic: the layout's straps and heads load each resistor along its length (design note on R1's folded straps). Drawn in five legs of 12.5 um (62.5 um) the ring ran 4.18 ns divided at tt, 1.20 V, 27 C, against 5.15 ns for the drawn 0.30/0.60 um ring of 75 um resistors. The extracted netlist with its legs scaled to 14.0, 14.5 and 15.0 um (couplings scaled alike) read 4.84, 5.07 and 5.31 ns; drawn, 14.7 um legs read 4.97 ns and 15.1 um legs 5.12 ns (rings bench, extracted rings), so the resistors are 75.5 um in five legs of 15.1 um. R1's smallest ratio to the reference at 1.20 V, tt, is then 2.107 against 2.094 before.

Eight fixed-seed samples at tt, 1.20 V, 27 C read 0.36% for R1 (rings bench on the drawn ring, `signoff sim signoff/railmeter.toml rings --corner tt --at vdd=1.2 --at temp=27`), and the scaled netlist of 14.7 um legs read 0.51% at tt and 0.57% at ss_cold over 24 samples. The 24-sample spreads of the drawn ring at the three corners are in model/ring_spread.csv (`make ring-spread`) and in the calibration description.

## Header: twice as wide

The power bench's new header-drop figure read 16.5 / 10.6 / 20.6 mV at tt / ss_cold / ff_hot with the 30 um header and the 0.30/0.60 um R1 (`signoff sim signoff/railmeter.toml power`), so the drop already missed 20 mV at ff_hot, and the wider R1 draws more. The header is now 60 um in twelve fingers at L = 0.2 um; standby at ff_hot, 1.32 V, 85 C rises with its off current (CI figures in the README).

## R2: not resized, three attempts

Each attempt was judged on the 0.50% target, the ring clock's 2.5 ns at ff, 1.32 V, 0 C, the active power target of 300 uW at tt and the CPU time of the benches, which run the rings in every deck.

1. Eight nmos gates of 1.0/0.64 um and twelve pmos gates of 2.0/0.46 um a stage, each gate a separate instance, since the kit's hv mismatch section draws its 3 nm length and width terms once per instance. As schematics this read 0.33 / 0.36 / 0.32% at tt / ss_cold / ff_hot over 24 samples and 2.73 ns at ff, 1.32 V, 0 C, but R2 then drew 193 of 297 uW at tt, against 36 uW before, and one ring run of the rings bench at tt, 1.20 V, 27 C took 16 CPU s against 10 s, about 60% more for every deck that runs the rings (`signoff sim signoff/railmeter.toml rings`, schematic R2).
2. The same gates drawn as multi-finger PCells: the extraction keeps every finger as an instance of its own (24 nmos and 36 pmos), so the CPU time is that of attempt 1, and the drawn fingers share their diffusions, so the drawn ring ran 18% faster than its schematic and its divided period fell to 2.251 ns at ff, 1.32 V, 0 C (model bench, extracted rings), below the 2.5 ns ring clock.
3. One wide gate a device, 8.0/0.64 um nmos and 24/0.46 um pmos, as many instances as before: 0.66% at tt over 24 samples (rings bench, schematic R2), since the single length and width draws of each wide gate are not averaged, and a divided period of 4.86 ns against 4.32 ns.

R2 therefore keeps its 1.0/0.54 and 2.0/0.50 um devices; its 24-sample spread stays in signoff/pending against 0.50%.

A later study looked for a resize within 12 transistors and 60 uW, on R2 as a schematic written one instance a finger with the shared diffusions of a drawn multi-finger device (rings bench, 24 samples at tt, 1.20 V, 27 C; power bench at tt; `signoff sim signoff/railmeter.toml rings --corner tt --samples 24 --at vdd=1.2 --at temp=27` with R2's layout key left out). Today's sizes read 1.09% on that schematic. One nmos of 2.5/0.62 um and two pmos fingers of 2.5/0.50 um a stage read 0.615%, 4.36 ns at tt, 2.737 ns at ff, 1.32 V, 0 C, 59.6 uW and about 11 CPU s a ring run; with 4.0 um fingers, 0.513%, 81.5 uW. Switching on the mismatch of one device kind at a time showed that the pmos's 3 nm length term, drawn once an instance, sets a floor that only more pmos fingers lower, and a longer pmos slows the ring about as L squared. By an extrapolation that was not simulated, 0.50% with margin costs R2 about 110 to 130 uW against 36 uW today, or more instances than twelve: a choice for the CPU and power budgets before the next resize. Neither variant was drawn.

## What CI sees

The own row r1_period_spread reads R1's spread from 8 fixed-seed samples of the rings bench at tt, 1.20 V, 27 C (limit 1.0%); the planted fault tests/faults/r1_narrow_inverters.patch draws the inverters at 0.30/0.60 um again. The spread file records a digest of each ring's netlist, and the model bench refuses a spread file whose rings differ from those it simulates.
