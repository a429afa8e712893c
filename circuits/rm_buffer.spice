* ============================================================================
* rm_buffer.spice    tap restorer and clock gate of one ring channel
* ============================================================================
* Sizes from sizing/size_channels.py. The first inverter is minimum width
* so that it loads the tap less than a ring stage does. The second stage is
* a NOR that restores the tap and gates it: out = tap while hold is low.
* While hold (rails_low) is high the rings are held, but a ring whose tap
* hold can't win against its last stage runs anyway; the gate keeps those
* edges out of the divider until the hold is released. hold is static while
* the channel runs, so only mid switches the NOR.

.subckt rm_buffer vdd vss in hold out

* inverter: minimum NMOS, PMOS twice as wide
xn1 mid  in   vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp1 mid  in   vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* NOR pull-up: two in series, each twice the 0.60 um of a single pull-up;
* the switching one next to out, so its edge doesn't wait on the stack node
xp2 y    hold vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xp3 out  mid  y   vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* NOR pull-downs: the clock edge at 0.45 um for the divider's 1.65 um of
* clock gates; the static hold at 0.30 um
xn2 out  mid  vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xn3 out  hold vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

cw_mid mid vss 0.5f
cw_y   y   vss 0.3f

.ends rm_buffer
