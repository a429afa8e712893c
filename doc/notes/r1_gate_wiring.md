# R1 gate nodes loaded by their drops to the resistor legs

With horizontal resistor legs the core row held with 2% margin at ss_cold (ratio_min = 1.53 against 1.5, `signoff sim signoff/rings.toml rings_core --corner ss_cold`, extracted). Each gate node of R1 carried 2.0 to 2.3 fF, most of it in 6 to 13 um Metal2 drops and 5 to 7 um Metal1 stubs out to the leg ends, and a scratch run of the extracted netlist without those capacitances gave 2.22 ns instead of 2.89 ns at tt. The legs now hang vertically, each straight below the gate or drain that it serves, so a drop is about 4.5 um and no stub is left. Each gate node carries 1.1 fF, and the same runs give 2.60 ns and ratio_min = 2.07 at tt, and 1.72 at ss_cold.
