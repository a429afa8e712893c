# Divided clocks left floating above the rail

The first rm_div2 was a TSPC flip-flop whose precharged output latch drove the output pin directly. The divider bench (schematic, ngspice on the deck that `signoff sim signoff/railmeter.toml divider --corner tt` writes, with that divider's netlist) gave 76 mV between a settled divided clock and its headed rail at tt, 1.20 V, 27 C. While the ring clock is low the output floats, and the precharge of n2 kicks it through the output PMOS to about 1.27 V on a 1.195 V rail, where it stays until the next evaluation. The latch now drives an internal node q, an inverter (0.90/0.45 um) drives the output, and a weak keeper (0.15/0.50 um) holds q at the level that the output implies, so the clamp still presets the first edge. The same bench then gave 2.8 mV at tt, 3.6 mV at ss_cold and 2.8 mV at ff_hot, against 30 mV.
