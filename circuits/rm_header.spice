* ============================================================================
* rm_header.spice    power switch and rail pull-down of one ring channel
* ============================================================================
* The pull-down's size is from sizing/size_channels.py; the header is twice
* the script's 30 um, below. L = 0.2 um instead of the
* minimum halves the off current at ff and 85 C for the same drop, because
* the leakage falls faster with length than the on conductance does.
*
* The pull-down shares the header's gate, so the headed rail is the output
* of one large inverter: at vss while the channel is off, whatever the
* off-time, instead of floating on the leakage of what it feeds.

.subckt rm_header vmon vss gate vout

* header: drop under 20 mV at the ring's peak current; at the script's 30 um
* it read 20.56 mV at ff_hot with the 0.30/0.60 um R1 (power bench), and R1's
* stages are now four times as wide, so 60 um in twelve fingers
xp vout gate vmon vmon sg13_lv_pmos w=60.0u l=0.20u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u

* pull-down: about 0.5 mA at full gate drive empties the rail and what it feeds in about 1 ns; any width holds it against the header's off current
xn vout gate vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

.ends rm_header
