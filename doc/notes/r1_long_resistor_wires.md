# R1 slowed by the wires to its far resistor ends

The first drawing of R1 placed each 86.5 um rppd resistor as one straight leg with its gate end beside the inverters, and brought each inverter output to the far end on an 87 um Metal3 track, the three tracks at 0.6 um pitch. DRC and LVS passed, but the extracted ring ran at 4.65 ns against 2.14 ns on the schematic, and the core bench gave ratio_min = 1.15 against 1.5 (`signoff sim signoff/rings.toml rings_core --corner tt`, extracted). The extraction showed 10 fF between neighbouring tracks (b1 to b2, b2 to tap), which switch in opposite directions, and up to 23 fF on an inverter output. Each resistor is now drawn as two 43.25 um legs strapped at the far end, which LVS merges in series, so both ends lie beside the inverters and no long wire is left. The same run then gave 3.58 ns and ratio_min = 1.49.
