* ============================================================================
* rm_ring_r2.spice    hv inverter ring, three stages
* ============================================================================
* Sizes from sizing/size_channels.py. The hv threshold makes the delay
* steep in supply and process. Three stages are enough because each hv stage
* is slow at 1.08 V; five would exceed the slow-corner period. The lengths
* (0.54 um nmos, 0.50 um pmos) set the drawn ring between two bounds: its
* divided period at ff, 1.32 V, 0 C above the counters' 2.5 ns, and its
* frequency at ss, 1.08 V, 0 C at least 1.5 times the reference.

.subckt rm_ring_r2 vdd vss stop tap

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------

xn1  n1  tap vss vss sg13_hv_nmos w=1.00u l=0.54u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xp1  n1  tap vdd vdd sg13_hv_pmos w=2.00u l=0.50u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xn2  n2  n1  vss vss sg13_hv_nmos w=1.00u l=0.54u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xp2  n2  n1  vdd vdd sg13_hv_pmos w=2.00u l=0.50u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xn3  tap n2  vss vss sg13_hv_nmos w=1.00u l=0.54u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xp3  tap n2  vdd vdd sg13_hv_pmos w=2.00u l=0.50u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Start-up hold
* ----------------------------------------------------------------------------
* Holds tap low while the ring is off; the header is off meanwhile.

xhold tap stop vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends rm_ring_r2
