# Power-down state of the ring channels

With the headers off, the headed rails floated at 0.11 to 0.32 V on the leakage of what they feed. At ff_hot the reference divider's q sat at 0.034 V on a 0.114 V rail, some mismatch samples of the standby row solved their operating point only from uic, the divided clocks showed a partial pulse of 254 to 344 mV at enable, and at the window's end the divider's output clamp pulled against its output PMOS for about 0.5 ns while the rail was still up.

Fix, in the order the failures were met (schematic peripherals, extracted rings; `signoff sim signoff/railmeter.toml startup --corner C` and `divider --corner C` at tt, ss_cold and ff_hot):

1. Each header carries an NMOS on its gate, so the headed rail is the output of one large inverter and sits at vss while the channel is off, whatever the off-time.
2. With the rails at 0 V and the ring holds released at enable, every ring node started at 0 and the ring settled near its balanced point before it escaped. rails_low (a NAND3 of the three rails through two sg13g2_dlygate4sd3_1) now holds the ring taps and the dividers' q until the rails are up, and closes the holds again only once a rail has fallen.
3. Held by stop alone, a divider's output rose with its rail during the ramp, ahead of the state inverter that turns it off. The output stage is a NOR of qb and off = stop OR rails_low, with the pull-up cut by off as the clamp pulls down, so the output is never fought.
4. A ring whose tap hold can't win against its last stage runs during the hold. The buffer's second stage is a NOR with rails_low, so no ring edge reaches a divider whose q is clamped.
5. The off-time figure alone could not see a missing rail pull-down: rails_low holds every ring and divider until the rails are up, so both restarts begin from the same held state whatever the rail did (a copy with R2's pull-down left out read 0.35% against the 5% row). The startup bench also reads each headed rail 2 ns before both restarts, in the row startup_rail_off; the same copy read 502.7 mV there. The planted fault no_rail_pulldown is judged by that row.
6. The first cut added about 95 devices (four delay cells, a NOR per divider making a hold for n1 and n2, a clock gate of six devices in each divider) and doubled the cost of every time point: a 60 ns deck of the channels at tt read 25.4 CPU s against 13.2 s for the channels before power-down. n1 and n2 need no clamp, since the gated clock holds both latches transparent while the rail rises and they charge up with it from q alone; the clock gate moved into the buffer's second stage; two delay cells remain (with one, the off-time figure at tt rose from 1.0 to 3.1%). The same deck then read 17.5 CPU s against 11.6 s, run side by side.

Figures after the fix (schematic peripherals, extracted rings): start-up at most 9.34 ns (ss_cold, 1.08 V), off-time shift at most 1.30% of a divided period (ss_cold, 1.32 V), rail 2 ns before a restart at most 0.021 mV (ff_hot), partial pulse before the first divided edge 29 to 42 mV (`divider`, three corners).
