* ============================================================================
* rm_div2.spice    TSPC divide-by-two with static output and clamps
* ============================================================================
* A positive-edge TSPC flip-flop toggles its state q on every rising clock
* edge, and out follows q while the channel runs. q is a dynamic node, so a
* weak keeper holds it at the level that qb implies.
*
* While the channel is off the headed rail vdd sits at vss, and q, n1 and n2
* are clamped there too, so every start begins from one state: q = 0, out = 0,
* and the first rising clock edge drives out high. n1 and n2 are released
* with ring_en, before the rail rises, since both charge up with it; q is
* released by rails_low once the rail is up and the rings have settled, with
* the clock gate that keeps ring edges out until then, so nothing drives q
* against its clamp. Both clamps close again only once the rail has fallen,
* so they never pull against a node that the rail still drives. out is a
* NOR of qb and off: off cuts its pull-up as it pulls it down, so the output
* is never fought either. off stays high until rails_low falls, so out
* can't rise with the rail while qb still lags it.

.subckt rm_div2 vmon vdd vss clk ring_en off rails_low out

* ----------------------------------------------------------------------------
* Clock gate, ck = clk AND NOT rails_low
* ----------------------------------------------------------------------------
* A ring whose tap hold can't win against its last stage runs during the
* hold; the gate keeps its edges out of the flip-flop until rails_low falls.

* inverter: the buffer's output stage sizes, driving the gate's 1.65 um
xgp clkb clk vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgn clkb clk vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* pull-up: two in series, each twice the buffer's 0.60 um output PMOS
xgp1 g1 rails_low vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xgp2 ck clkb      g1  vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* pull-downs: the clock edge at 0.45 um; rails_low static while running
xgn1 ck clkb      vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xgn2 ck rails_low vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ----------------------------------------------------------------------------
* Input latch, transparent while ck is low
* ----------------------------------------------------------------------------

xp1 x1  q   vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xp2 n1  ck  x1  vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xn1 n1  q   vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ----------------------------------------------------------------------------
* Precharged stage
* ----------------------------------------------------------------------------

xp3 n2  ck  vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xn2 n2  n1  x2  vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn3 x2  ck  vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ----------------------------------------------------------------------------
* Output latch, transparent while ck is high
* ----------------------------------------------------------------------------

xp4 q   n2  vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn4 q   ck  x3  vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xn5 x3  n2  vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u

* ----------------------------------------------------------------------------
* State inverter and keeper
* ----------------------------------------------------------------------------
* The keeper is long and narrow, so that the output latch overrides it at ss
* and 1.08 V.

* inverter: the output inverter's former sizes, so q's load is unchanged
xp6 qb  q   vdd vdd sg13_lv_pmos w=0.90u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xn6 qb  q   vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u

xkp q   qb  vdd vdd sg13_lv_pmos w=0.15u l=0.50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkn q   qb  vss vss sg13_lv_nmos w=0.15u l=0.50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ----------------------------------------------------------------------------
* Output stage, out = q while off is low
* ----------------------------------------------------------------------------
* Drives the counters' receiver across the block boundary.

* pull-up: two in series, each twice the former 0.90 um single pull-up
xp7 y   off  vdd vdd sg13_lv_pmos w=1.80u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
xp8 out qb   y   vdd sg13_lv_pmos w=1.80u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u

* pull-down: the former output NMOS
xn7 out qb   vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u

* clamp: holds out at 0 while off; pulls down only what xp7 has cut
xn8 out off  vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ----------------------------------------------------------------------------
* State clamps
* ----------------------------------------------------------------------------

* minimum width: each holds a few fF at vss against leakage alone
xcq q   rails_low vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc1 n1  hold      vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc2 n2  hold      vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ----------------------------------------------------------------------------
* Clamp timing, hold = NOR(ring_en, vdd) on vmon
* ----------------------------------------------------------------------------
* hold falls as soon as ring_en rises, but rises only once the rail is low:
* the long pull-up stack loses to the rail's minimum NMOS until vdd is
* below about 0.4 V.

* pull-up: long and narrow, so hold rises only on a low rail
xhp1 h1   ring_en vmon vmon sg13_lv_pmos w=0.15u l=0.50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhp2 hold vdd     h1   vmon sg13_lv_pmos w=0.15u l=0.50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pull-down: minimum width; hold drives two minimum gates
xhn1 hold ring_en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhn2 hold vdd     vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

cw_x1 x1 vss 0.3f
cw_n1 n1 vss 0.5f
cw_n2 n2 vss 0.5f
cw_x2 x2 vss 0.3f
cw_x3 x3 vss 0.3f
cw_q  q  vss 0.5f
cw_qb qb vss 0.3f
cw_y  y  vss 0.3f
cw_clkb clkb vss 0.3f
cw_g1 g1 vss 0.3f
cw_ck ck vss 0.5f

.ends rm_div2
