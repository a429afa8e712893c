# R1 slowed by its output tracks in the folded array

## Failure

With the resistor groups in the order b1..a2, tap..a1, b2..a3, each inverter's gate sits above the last leg of its group but its output must reach the first leg of another group, 10 to 17 um away. The first drawing ran the three outputs on Metal3 across the row, and the second on three Metal3 tracks at 0.45 um pitch below the vss rail. In the second, the extraction gave 1.9 fF from b1 to b2 and 1.6 fF from b1 to tap, 5.4 fF on b1 in all, and R1's divided period at tt was 6.494 ns against 5.197 ns before the redraw (`python3 benches/split_leg.py`, t_used_ns, extracted R1 with 14.42 um legs).

## Fix

The tap output reaches its group through a Metal2 drop from the tap line that already runs above the row, so only b2 and b1 run below the rail, on two tracks 1.1 um apart. b1 then carried 2.7 fF and b2 2.3 fF, with 0.53 fF between them, and the same run gave 5.999 ns. The rest of the slowing came from the straps of the folded legs (design note on the folded resistor straps).
