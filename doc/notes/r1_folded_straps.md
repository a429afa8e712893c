# R1 slowed by the straps of its folded resistors

## Failure

To bring the core under 1800 um2, each 86.5 um resistor of R1 was folded into six 14.42 um legs. Every resistor then has five straps between leg heads, each about 0.33 fF to ground in the extraction, spread along its length, and ten more head resistances of the kit's rppd. With the output tracks mended, R1's period at ss_cold was 4.267 ns against 3.720 ns before the fold, and the core row's ratio fell to 1.495 against 1.5 (`signoff sim signoff/rings.toml rings_core --corner ss_cold`, extracted). Without the output wires' capacitance the ring was still about 5% slower than before the fold (split-leg deck with the b1 and b2 capacitances above 0.1 fF removed, tt).

## Fix

The resistors are cut from 86.5 to 75 um (six legs of 12.5 um) in circuits/rm_ring_r1.spice and in the layout, which the drawing forced. The core row then reads T_R1 = 2.572 ns at tt (2.599 ns before the fold) and 3.681 ns at ss_cold (3.720 ns), and ratio_min = 1.594 at ss_cold, where R2 again sets it (same command, extracted). The calibration tables must be refitted on the new extraction. Shorter legs also cut the core to 1628.6 um2.
