* ============================================================================
* rm_ring_r1.spice    lv inverter ring with series rppd between stages
* ============================================================================
* Short-channel inverters each drive the next gate through 39 kOhm of rppd,
* so the RC part sets most of each stage delay. It hardly moves with
* temperature while the reference slows, which gives the ratio its
* temperature slope.
*
* The mismatch of the inverters sets the spread of the period, and it falls
* as 1/sqrt(W L). The stages have four times the gate area of the sizing
* script's 0.30/0.60 um ones, all of it in width: a longer channel, or more
* and shorter stages, would give the inverters' own delay, the part that
* their mismatch moves, a larger share of the period.
*
* The resistor length holds the drawn ring's period. The layout draws each
* resistor as five legs in series, which LVS merges back into one, and
* their straps load it along its length: drawn at 62.5 um the ring ran
* 4.18 ns divided at tt, 1.20 V, 27 C against 5.15 ns of the drawn
* 0.30/0.60 um ring at 75 um, and the extracted legs scaled to 14.0, 14.5
* and 15.0 um read 4.84, 5.07 and 5.31 ns; drawn, 14.7 um legs read 4.97 ns
* and 15.1 um legs 5.12 ns (rings bench), so 75.5 um.

.subckt rm_ring_r1 vdd vss stop tap

* ----------------------------------------------------------------------------
* Stages: inverter k drives b(k), resistor k carries b(k) to a(k+1)
* ----------------------------------------------------------------------------
* Wn = 1.2 um, Wp = 2.4 um, minimum L: four times the 0.30/0.60 um gate
* area halves the threshold mismatch; Wp = 2 Wn keeps the switching point
* near mid-rail, where a shift of it lengthens one edge of the stage and
* shortens the other.

xn1  b1  a1 vss vss sg13_lv_nmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xp1  b1  a1 vdd vdd sg13_lv_pmos w=2.40u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xn2  b2  a2 vss vss sg13_lv_nmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xp2  b2  a2 vdd vdd sg13_lv_pmos w=2.40u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xn3  tap a3 vss vss sg13_lv_nmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xp3  tap a3 vdd vdd sg13_lv_pmos w=2.40u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* 75.5 um of 0.5 um rppd: the drawn period of the 0.30/0.60 um ring (see above).

xr1  b1  a2  vss rppd w=0.5u l=75.5u
xr2  b2  a3  vss rppd w=0.5u l=75.5u
xr3  tap a1  vss rppd w=0.5u l=75.5u

* ----------------------------------------------------------------------------
* Start-up hold
* ----------------------------------------------------------------------------
* Holds tap low while the ring is off; the header is off meanwhile. While
* the rails come up it pulls against the last stage, so it grows with the
* stages, four times the 0.15 um of the 0.30/0.60 um ring. The start-up
* bench's first-edge rows judge it.

xhold tap stop vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends rm_ring_r1
