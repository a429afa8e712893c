* ============================================================================
* rm_div2.spice    TSPC divide-by-two with static output and clamp
* ============================================================================
* A positive-edge TSPC flip-flop toggles its state q on every rising clock
* edge. q is a dynamic node, so an inverter drives the output and a weak
* keeper holds q at the level that the output implies. The clamp holds the
* output at 0 while the channel is off, and the keeper then holds q high,
* so the first rising clock edge after a start always drives out high.

.subckt rm_div2 vdd vss clk stop out

* ----------------------------------------------------------------------------
* Input latch, transparent while clk is low
* ----------------------------------------------------------------------------

xp1 x1  q   vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xp2 n1  clk x1  vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xn1 n1  q   vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ----------------------------------------------------------------------------
* Precharged stage
* ----------------------------------------------------------------------------

xp3 n2  clk vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xn2 n2  n1  x2  vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn3 x2  clk vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ----------------------------------------------------------------------------
* Output latch, transparent while clk is high
* ----------------------------------------------------------------------------

xp4 q   n2  vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn4 q   clk x3  vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xn5 x3  n2  vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u

* ----------------------------------------------------------------------------
* Keeper
* ----------------------------------------------------------------------------
* Long and narrow, so that the output latch overrides it at ss and 1.08 V.

xkp q   out vdd vdd sg13_lv_pmos w=0.15u l=0.50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkn q   out vss vss sg13_lv_nmos w=0.15u l=0.50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ----------------------------------------------------------------------------
* Output inverter
* ----------------------------------------------------------------------------
* Drives the counters' receiver across the block boundary.

xp6 out q   vdd vdd sg13_lv_pmos w=0.90u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xn6 out q   vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u

* ----------------------------------------------------------------------------
* Clamp
* ----------------------------------------------------------------------------
* The headed supply is off while stop is high, so the clamp never fights.

xclamp out stop vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

cw_x1 x1 vss 0.3f
cw_n1 n1 vss 0.5f
cw_n2 n2 vss 0.5f
cw_x2 x2 vss 0.3f
cw_x3 x3 vss 0.3f
cw_q  q  vss 0.5f

.ends rm_div2
