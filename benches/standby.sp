* standby: VMON current with every channel powered down
* ============================================================================
* standby.sp    VMON current with enable low, from a transient
* ============================================================================
* enable is held low from the start. A headed supply left charged by an
* earlier run leaks down over microseconds and reads low until it has, so
* the channels start in their settled power-down state instead. The current
* is averaged from 50 ns on. The run starts from the solved operating point,
* not from uic, so the power-down state must be one that the solver reaches.
* The headed rails are judged over the same span: the largest distance of
* any of them from vss shows a rail left to float on leakage.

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

venable en_src 0 0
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

.control
set num_threads=1
save i(vsource) v(xdut.vref) v(xdut.vr1) v(xdut.vr2)
tran 1n 200n
meas tran current_avg avg i(vsource) from=50n to=200n > /dev/null
let i_standby_na = -current_avg * 1e9
echo "i_standby_na = $&i_standby_na"

* headed rails against vss
let ref_off = abs(v(xdut.vref))
let r1_off  = abs(v(xdut.vr1))
let r2_off  = abs(v(xdut.vr2))
meas tran ref_rail max ref_off from=50n to=200n > /dev/null
meas tran r1_rail  max r1_off  from=50n to=200n > /dev/null
meas tran r2_rail  max r2_off  from=50n to=200n > /dev/null
let rail_max_mv = max(max(ref_rail, r1_rail), r2_rail) * 1e3
echo "rail_max_mv = $&rail_max_mv"
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
