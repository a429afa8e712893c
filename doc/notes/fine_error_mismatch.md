# Fine error under mismatch at the fast corner

The first runs of the model bench (`signoff sim signoff/railmeter.toml model --corner X`, extracted rings, 8 mismatch samples a corner, a fine trim at 1.20 V at every 5 C from 0 to 85 C and conversions on a 10 mV by 5 C grid) read a worst fine error of 8.2 mV at tt and 28.9 mV at ss_cold, but 43.3 mV at ff_hot, where three of the eight samples passed the specification's 30 mV. The fast window read at most 44.4 mV against 50. The quantisation-free run read the same to within 0.5 mV, so the error is the tables', not the counts'.

In the two worst samples (2 and 3) a trim at 60 to 85 C returned process code 3 instead of 4, and a later conversion at 1.32 V, 0 C read 42 to 43 mV high. With the code forced to 4 the same samples read 27 mV. The calibration weighed the distance across the code curves eight times the distance along them (CROSS_WEIGHT = 3), and the mismatch of these samples moved them across the curves, towards code 3.

Attempts, each judged through the bit-exact arithmetic on the 27 ring tables of those runs (three corners, nominal and 8 samples), on the training sweep (the 17 training parts, and draws 11 and 12, which were simulated beside them but left out of the fit) and on the population bench's six test parts:

1. The committed tables and search: 43.3 mV on the model tables, 35.1 mV on the training sweep (draw 12; draw 11 read 32.5 mV, the training parts at most 24.6 mV), 23.6 mV on the test parts.
2. Every search setting of R1_WEIGHT, CROSS_WEIGHT (0 to 3) and TILT (even values) on the same tables: the best read 31.0 mV on the model tables, with CROSS_WEIGHT 0 (TILT 0 to 10), 1 (TILT 0 to 8) or 2 (TILT 0), while the training sweep and the test parts kept 35.1 and 23.6 mV and ss, tt and ff still calibrated to codes 0, 2 and 4 at 0 and 85 C in both windows with either rounding of each count. The tables were then refitted with CROSS_WEIGHT = 0, so that the fit places its training parts by the controller's own search (`make tables`), which gave the same three figures; the held-apart draws 201 to 208 moved from 15.7 to 16.7 mV fine (`benches/population.py --sweep` on their sweep). This is the committed design.
3. The same model tables with the process code forced, one code at a time, and the offset from the trim: the ff_hot samples read 18 to 31 mV with code 4 and 18 to 27 mV with code 6, and no code meets 30 mV for sample 1. No search setting can therefore bring that sample within 30 mV with the present tables. The nominal ff part, an anchor of code 4, already reads 24.6 mV (at 1.08 V, 85 C after a trim at 0 C), which is the tables' fit: one parabola of V against M and one R1 line per temperature bin, over the members of the code.

The row stays open in signoff/pending with its best figure. A refit of the tables on a training population that holds mismatch samples of the fast corner, or a finer split of codes near ff, was not tried; both need the population sweep (`make -j3 population`, about an hour) and a new package, and the latter changes the locked process codes of the corners.
