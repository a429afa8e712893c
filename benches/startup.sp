* startup: enable pin to full swing, and the first divided edge against the off-time
* ============================================================================
* startup.sp    enable to full swing; first divided edges against off-time
* ============================================================================
* A ring is at full swing once its buffered tap has risen above 90% of VMON,
* fallen below 10% and risen above 90% again. Counting from a first full
* rise skips the partial pulse that a buffer gives while its headed supply
* ramps up.
*
* The channels then start twice more, after 100 ns and after 10 us with
* enable low. A channel powered down to a defined state gives its first
* divided edge at the same time after both; one left to leakage starts
* earlier or later after the short off-time. The shift is taken against the
* channel's divided period, from the first to the second rise of the first
* run, and the worst channel is printed. The two runs before the off-times
* differ in length, so the state that each leaves behind differs as well.
* The headed rails are also read 2 ns before each restart, near the end of
* both off-times: a rail left to leakage still holds charge there, which
* the first-edge figure cannot see, since rails_low holds every ring and
* divider until the rails are up again, whatever they start from. The
* highest of the six readings is printed.
* The step is left to the truncation error, with a 50 ns cap for the quiet
* off-times, since a 10 ps cap over 10 us would cost a million steps.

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

venable en_src 0 pwl(0 0 2n 0 2.1n {vdd} 27n {vdd} 27.1n 0 127n 0 127.1n {vdd} 137n {vdd} 137.1n 0
+ 10.137u 0 10.1371u {vdd})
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
save v(enable) v(xdut.vref) v(xdut.vr1) v(xdut.vr2) v(xdut.ref_buf) v(xdut.r1_buf) v(xdut.r2_buf) v(ref_clk) v(r1_clk) v(r2_clk)
tran 10p 10.147u 0 50n
let low  = 0.1 * vmon_level
let high = 0.9 * vmon_level
let half = 0.5 * vmon_level

* full swing after the first start
meas tran t_enable when v(enable)=$&half rise=1 > /dev/null
meas tran ref_rise when v(xdut.ref_buf)=$&high rise=1 td=$&t_enable > /dev/null
meas tran ref_fall when v(xdut.ref_buf)=$&low  fall=1 td=$&ref_rise > /dev/null
meas tran ref_full when v(xdut.ref_buf)=$&high rise=1 td=$&ref_fall > /dev/null
meas tran r1_rise  when v(xdut.r1_buf)=$&high  rise=1 td=$&t_enable > /dev/null
meas tran r1_fall  when v(xdut.r1_buf)=$&low   fall=1 td=$&r1_rise  > /dev/null
meas tran r1_full  when v(xdut.r1_buf)=$&high  rise=1 td=$&r1_fall  > /dev/null
meas tran r2_rise  when v(xdut.r2_buf)=$&high  rise=1 td=$&t_enable > /dev/null
meas tran r2_fall  when v(xdut.r2_buf)=$&low   fall=1 td=$&r2_rise  > /dev/null
meas tran r2_full  when v(xdut.r2_buf)=$&high  rise=1 td=$&r2_fall  > /dev/null
let slowest = max(max(ref_full, r1_full), r2_full)
let t_swing_max_ns = (slowest - t_enable) * 1e9
echo "t_swing_max_ns = $&t_swing_max_ns"

* divided periods in the first run
meas tran ref_first  when v(ref_clk)=$&half rise=1 td=$&t_enable > /dev/null
meas tran ref_second when v(ref_clk)=$&half rise=2 td=$&t_enable > /dev/null
meas tran r1_first   when v(r1_clk)=$&half  rise=1 td=$&t_enable > /dev/null
meas tran r1_second  when v(r1_clk)=$&half  rise=2 td=$&t_enable > /dev/null
meas tran r2_first   when v(r2_clk)=$&half  rise=1 td=$&t_enable > /dev/null
meas tran r2_second  when v(r2_clk)=$&half  rise=2 td=$&t_enable > /dev/null

* first divided edges after the short and the long off-time
meas tran t_short   when v(enable)=$&half  rise=2 > /dev/null
meas tran t_long    when v(enable)=$&half  rise=3 > /dev/null
meas tran ref_short when v(ref_clk)=$&half rise=1 td=$&t_short > /dev/null
meas tran ref_long  when v(ref_clk)=$&half rise=1 td=$&t_long  > /dev/null
meas tran r1_short  when v(r1_clk)=$&half  rise=1 td=$&t_short > /dev/null
meas tran r1_long   when v(r1_clk)=$&half  rise=1 td=$&t_long  > /dev/null
meas tran r2_short  when v(r2_clk)=$&half  rise=1 td=$&t_short > /dev/null
meas tran r2_long   when v(r2_clk)=$&half  rise=1 td=$&t_long  > /dev/null

* shift against the divided period
let ref_shift_pct = 100 * abs((ref_short - t_short) - (ref_long - t_long)) / (ref_second - ref_first)
let r1_shift_pct  = 100 * abs((r1_short  - t_short) - (r1_long  - t_long)) / (r1_second  - r1_first)
let r2_shift_pct  = 100 * abs((r2_short  - t_short) - (r2_long  - t_long)) / (r2_second  - r2_first)
let offtime_shift_pct = max(max(ref_shift_pct, r1_shift_pct), r2_shift_pct)
let first_edge_max_ns = max(max(ref_long - t_long, r1_long - t_long), r2_long - t_long) * 1e9
echo "ref_shift_pct = $&ref_shift_pct"
echo "r1_shift_pct = $&r1_shift_pct"
echo "r2_shift_pct = $&r2_shift_pct"
echo "offtime_shift_pct = $&offtime_shift_pct"
echo "first_edge_max_ns = $&first_edge_max_ns"

* headed rails near the end of both off-times
let t_short_probe = t_short - 2n
let t_long_probe  = t_long - 2n
meas tran vref_short find v(xdut.vref) at=$&t_short_probe > /dev/null
meas tran vr1_short  find v(xdut.vr1)  at=$&t_short_probe > /dev/null
meas tran vr2_short  find v(xdut.vr2)  at=$&t_short_probe > /dev/null
meas tran vref_long  find v(xdut.vref) at=$&t_long_probe  > /dev/null
meas tran vr1_long   find v(xdut.vr1)  at=$&t_long_probe  > /dev/null
meas tran vr2_long   find v(xdut.vr2)  at=$&t_long_probe  > /dev/null
let rail_short = max(max(vref_short, vr1_short), vr2_short)
let rail_long  = max(max(vref_long, vr1_long), vr2_long)
let rail_off_max_mv = max(rail_short, rail_long) * 1e3
echo "rail_off_max_mv = $&rail_off_max_mv"
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
