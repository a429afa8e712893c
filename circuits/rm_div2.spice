* ============================================================================
* rm_div2.spice    TSPC divide-by-two with static output and clamps
* ============================================================================
* A positive-edge TSPC flip-flop toggles its state q on every rising clock
* edge, and out follows q while the channel runs. q is a dynamic node, so a
* weak keeper holds it at the level that qb implies.
*
* While the channel is off the headed rail vdd sits at vss and q is clamped
* there by rails_low, so every start begins from one state: q = 0, out = 0,
* and the first rising clock edge drives out high. The buffer holds clk low
* until rails_low falls, so while the rail rises the input latch and the
* precharged stage are transparent and charge n1 and n2 up with it, from q
* alone; nothing else needs a clamp. q is released once the rail is up and
* the rings have settled, and its clamp closes again only once the rail has
* fallen, so it never pulls against a node that the rail still drives. out
* is a NOR of qb and off: off cuts its pull-up as it pulls it down, so the
* output is never fought either. off stays high until rails_low falls, so
* out can't rise with the rail while qb still lags it.

.subckt rm_div2 vdd vss clk off rails_low out

* ----------------------------------------------------------------------------
* Input latch, transparent while clk is low
* ----------------------------------------------------------------------------

xp1 x1  q   vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xp2 n1  clk  x1  vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xn1 n1  q   vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ----------------------------------------------------------------------------
* Precharged stage
* ----------------------------------------------------------------------------

xp3 n2  clk  vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xn2 n2  n1  x2  vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn3 x2  clk  vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ----------------------------------------------------------------------------
* Output latch, transparent while clk is high
* ----------------------------------------------------------------------------

xp4 q   n2  vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn4 q   clk  x3  vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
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
* State clamp
* ----------------------------------------------------------------------------

* minimum width: holds a few fF at vss against leakage alone
xcq q   rails_low vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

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
cw_clk clk vss 0.5f

.ends rm_div2
