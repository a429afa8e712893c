* ============================================================================
* rm_ring_r1.spice    lv inverter ring with series rppd between stages
* ============================================================================
* Inverter sizes from sizing/size_channels.py. Short-channel inverters each
* drive the next gate through 39 kOhm of rppd, so the RC part sets most of
* each stage delay. It hardly moves with temperature while the reference
* slows, which gives the ratio its temperature slope. The layout draws each
* resistor as six 12.5 um legs in series, which LVS merges back into one.
* The sizing script's 86.5 um is cut to 75 um because the folded drawing's
* straps load every resistor along its length; at 86.5 um the drawn ring ran
* 15% slower and its ratio to the reference fell below 1.5 at ss_cold.

.subckt rm_ring_r1 vdd vss stop tap

* ----------------------------------------------------------------------------
* Stages: inverter k drives b(k), resistor k carries b(k) to a(k+1)
* ----------------------------------------------------------------------------

xn1  b1  a1 vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp1  b1  a1 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn2  b2  a2 vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2  b2  a2 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn3  tap a3 vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp3  tap a3 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

xr1  b1  a2  vss rppd w=0.5u l=75u
xr2  b2  a3  vss rppd w=0.5u l=75u
xr3  tap a1  vss rppd w=0.5u l=75u

* ----------------------------------------------------------------------------
* Start-up hold
* ----------------------------------------------------------------------------
* Holds tap low while the ring is off; the header is off meanwhile.

xhold tap stop vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends rm_ring_r1
