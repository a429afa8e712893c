* divider: levels of the divided clocks against their headed rails
* ============================================================================
* divider.sp    divided clock levels against the headed rails
* ============================================================================
* A sample counts as settled when the clock stands on the same side of half
* its rail 250 ps before and after it, which leaves out the edges and the
* coupling bump that an output inverter shows just before it switches. A
* settled high is judged against its channel's headed rail at the same
* instant, a settled low against 0. Each clock must toggle twice in the
* window, so a stuck divider voids the run instead of reading 0 mV. The
* highest level before each clock's first edge shows any partial pulse
* while the headed rails ramp up.

.include ../circuits/railmeter_analog.spice
.include ../circuits/rm_rings.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vsource vsrc   0 {vdd}
rsource vsrc   vmon 0.5
vbench  vbench 0 {vdd}

* ----------------------------------------------------------------------------
* Enable, window_done and loads, through kit cells on the bench supply
* ----------------------------------------------------------------------------

venable en_src 0 pwl(0 0 2n 0 2.1n {vdd})
renable en_src en_in 100
xenable enable en_in vbench 0 sg13g2_buf_1
xtie    window_done  vbench 0 sg13g2_tielo

xdut vmon 0 enable window_done ring_en ref_clk r1_clk r2_clk railmeter_analog

xload_en  load_en  ring_en vbench 0 sg13g2_buf_1
xload_ref load_ref ref_clk vbench 0 sg13g2_buf_1
xload_r1  load_r1  r1_clk  vbench 0 sg13g2_buf_1
xload_r2  load_r2  r2_clk  vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.csparam vmon_level = {vdd}

.control
set num_threads=1
save v(ref_clk) v(r1_clk) v(r2_clk) v(xdut.vref) v(xdut.vr1) v(xdut.vr2)
tran 10p 70n

* uniform 10 ps grid, guard of 25 steps
linearize v(ref_clk) v(r1_clk) v(r2_clk) v(xdut.vref) v(xdut.vr1) v(xdut.vr2)
let guard  = 25
let last   = length(time) - 1
let before = last - 2 * guard
let after  = last - guard

* toggling in the window
let half = 0.5 * vmon_level
meas tran ref_second when v(ref_clk)=$&half rise=2 td=25n > /dev/null
meas tran r1_second  when v(r1_clk)=$&half  rise=2 td=25n > /dev/null
meas tran r2_second  when v(r2_clk)=$&half  rise=2 td=25n > /dev/null
let toggled = ref_second + r1_second + r2_second

* partial pulse before the first edge
meas tran ref_first when v(ref_clk)=$&half rise=1 > /dev/null
meas tran r1_first  when v(r1_clk)=$&half  rise=1 > /dev/null
meas tran r2_first  when v(r2_clk)=$&half  rise=1 > /dev/null
let ref_early = ref_first - 200p
let r1_early  = r1_first  - 200p
let r2_early  = r2_first  - 200p
meas tran ref_pulse max v(ref_clk) from=0 to=$&ref_early > /dev/null
meas tran r1_pulse  max v(r1_clk)  from=0 to=$&r1_early  > /dev/null
meas tran r2_pulse  max v(r2_clk)  from=0 to=$&r2_early  > /dev/null
let start_pulse_mv = max(max(ref_pulse, r1_pulse), r2_pulse) * 1e3

* side of each clock
let ref_high = v(ref_clk) gt 0.5 * v(xdut.vref)
let r1_high  = v(r1_clk)  gt 0.5 * v(xdut.vr1)
let r2_high  = v(r2_clk)  gt 0.5 * v(xdut.vr2)

* distance to the nearer level
let ref_gap = ref_high * abs(v(ref_clk) - v(xdut.vref)) + (1 - ref_high) * abs(v(ref_clk))
let r1_gap  = r1_high  * abs(v(r1_clk)  - v(xdut.vr1))  + (1 - r1_high)  * abs(v(r1_clk))
let r2_gap  = r2_high  * abs(v(r2_clk)  - v(xdut.vr2))  + (1 - r2_high)  * abs(v(r2_clk))

* settled samples in the window
let window    = time[$&guard,$&after] gt 25n
let ref_still = (ref_high[0,$&before] eq ref_high[$&guard,$&after]) * (ref_high[2*guard,$&last] eq ref_high[$&guard,$&after])
let r1_still  = (r1_high[0,$&before]  eq r1_high[$&guard,$&after])  * (r1_high[2*guard,$&last]  eq r1_high[$&guard,$&after])
let r2_still  = (r2_high[0,$&before]  eq r2_high[$&guard,$&after])  * (r2_high[2*guard,$&last]  eq r2_high[$&guard,$&after])

* worst distances
let ref_level_mv = vecmax(window * ref_still * ref_gap[$&guard,$&after]) * 1e3
let r1_level_mv  = vecmax(window * r1_still  * r1_gap[$&guard,$&after])  * 1e3
let r2_level_mv  = vecmax(window * r2_still  * r2_gap[$&guard,$&after])  * 1e3
let level_err_max_mv = max(max(ref_level_mv, r1_level_mv), r2_level_mv) + 0 * toggled
echo "ref_level_mv = $&ref_level_mv"
echo "r1_level_mv = $&r1_level_mv"
echo "r2_level_mv = $&r2_level_mv"
echo "level_err_max_mv = $&level_err_max_mv"
echo "start_pulse_mv = $&start_pulse_mv"
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
