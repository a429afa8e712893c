# R1 slowed by coupling from each stage's output to its input

With the folded resistors R1 still ran at 3.58 ns against 2.14 ns on the schematic, and ratio_min was 1.49 at tt (`signoff sim signoff/rings.toml rings_core --corner tt`, extracted). Its input nodes sit behind 45 kOhm, so coupling from the same inverter's output acts as a Miller capacitance there: the extraction gave 1.2 to 2.0 fF from a1 to b1, a2 to b2 and a3 to tap. The input and output drops of a stage ran 0.46 um apart, adjacent resistor legs paired one stage's input with its output, and the tap line crossed every gate. The stages were spread to move each output drop away from its own input, the legs were reordered, and the tap line was moved above the vdd rail in every ring. The same run then gave 2.89 ns and ratio_min = 1.86, and 1.53 at ss_cold.
