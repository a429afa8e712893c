* ============================================================================
* rm_ring_ref.spice    reference ring of five long-channel lv inverters
* ============================================================================
* Sizes from sizing/size_channels.py. L = 1 um sets the period with five
* stages; Wp = 2 Wn roughly balances the two edges.

.subckt rm_ring_ref vdd vss stop tap

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------

xn1  n1  tap vss vss sg13_lv_nmos w=0.50u l=1.00u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xp1  n1  tap vdd vdd sg13_lv_pmos w=1.00u l=1.00u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xn2  n2  n1  vss vss sg13_lv_nmos w=0.50u l=1.00u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xp2  n2  n1  vdd vdd sg13_lv_pmos w=1.00u l=1.00u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xn3  n3  n2  vss vss sg13_lv_nmos w=0.50u l=1.00u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xp3  n3  n2  vdd vdd sg13_lv_pmos w=1.00u l=1.00u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xn4  n4  n3  vss vss sg13_lv_nmos w=0.50u l=1.00u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xp4  n4  n3  vdd vdd sg13_lv_pmos w=1.00u l=1.00u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xn5  tap n4  vss vss sg13_lv_nmos w=0.50u l=1.00u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xp5  tap n4  vdd vdd sg13_lv_pmos w=1.00u l=1.00u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Start-up hold
* ----------------------------------------------------------------------------
* Holds tap low while the ring is off, so that every start leaves the same
* state. The header is off meanwhile, so the hold never fights stage 5.

xhold tap stop vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends rm_ring_ref
