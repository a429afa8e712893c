* ============================================================================
* rm_header.spice    power switch and rail pull-down of one ring channel
* ============================================================================
* Header sizes from sizing/size_channels.py. L = 0.2 um instead of the
* minimum halves the off current at ff and 85 C for the same drop, because
* the leakage falls faster with length than the on conductance does.
*
* The pull-down shares the header's gate, so the headed rail is the output
* of one large inverter: at vss while the channel is off, whatever the
* off-time, instead of floating on the leakage of what it feeds.

.subckt rm_header vmon vss gate vout

* header: drop under 20 mV at the ring's peak current
xp vout gate vmon vmon sg13_lv_pmos w=30.0u l=0.20u ng=6 as=7.20p ad=5.70p ps=42.9u pd=32.3u

* pull-down: about 0.5 mA at full gate drive empties the rail and what it feeds in about 1 ns; any width holds it against the header's off current
xn vout gate vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

.ends rm_header
