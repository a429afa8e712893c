* power: active power of the three ring channels
* ============================================================================
* power.sp    VMON power with all three channels running
* ============================================================================
* The average is taken over eight whole periods of the divided reference,
* the slowest clock, from 30 ns on. Bench cells sit on their own supply, so
* VMON carries the channels and the enable gate alone; each channel's share
* is VMON times its header's channel current. Each header's drop,
* VMON less its headed rail, is taken at its largest over the same window,
* which is where the channel draws its peak current.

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

venable en_src 0 pulse(0 {vdd} 2n 100p 100p 400n 800n)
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
save v(vmon) i(vsource) v(ref_clk) v(xdut.vref) v(xdut.vr1) v(xdut.vr2)
save @n.xdut.xhead_ref.xp.nsg13_lv_pmos[ids] @n.xdut.xhead_r1.xp.nsg13_lv_pmos[ids] @n.xdut.xhead_r2.xp.nsg13_lv_pmos[ids]
tran 20p 200n
let half = 0.5 * vmon_level
meas tran window_start when v(ref_clk)=$&half rise=1 td=30n > /dev/null
meas tran window_end   when v(ref_clk)=$&half rise=9 td=30n > /dev/null
let supply_power = -v(vmon) * i(vsource)
meas tran power_avg avg supply_power from=$&window_start to=$&window_end > /dev/null
let p_active_uw = power_avg * 1e6
echo "p_active_uw = $&p_active_uw"
let p_ref_w = v(vmon) * @n.xdut.xhead_ref.xp.nsg13_lv_pmos[ids]
let p_r1_w  = v(vmon) * @n.xdut.xhead_r1.xp.nsg13_lv_pmos[ids]
let p_r2_w  = v(vmon) * @n.xdut.xhead_r2.xp.nsg13_lv_pmos[ids]
meas tran p_ref_avg avg p_ref_w from=$&window_start to=$&window_end > /dev/null
meas tran p_r1_avg  avg p_r1_w  from=$&window_start to=$&window_end > /dev/null
meas tran p_r2_avg  avg p_r2_w  from=$&window_start to=$&window_end > /dev/null
let p_ref_uw = p_ref_avg * 1e6
let p_r1_uw  = p_r1_avg * 1e6
let p_r2_uw  = p_r2_avg * 1e6
echo "p_ref_uw = $&p_ref_uw"
echo "p_r1_uw = $&p_r1_uw"
echo "p_r2_uw = $&p_r2_uw"
let drop_ref = v(vmon) - v(xdut.vref)
let drop_r1  = v(vmon) - v(xdut.vr1)
let drop_r2  = v(vmon) - v(xdut.vr2)
meas tran drop_ref_max max drop_ref from=$&window_start to=$&window_end > /dev/null
meas tran drop_r1_max  max drop_r1  from=$&window_start to=$&window_end > /dev/null
meas tran drop_r2_max  max drop_r2  from=$&window_start to=$&window_end > /dev/null
let header_drop_ref_mv = drop_ref_max * 1e3
let header_drop_r1_mv  = drop_r1_max * 1e3
let header_drop_r2_mv  = drop_r2_max * 1e3
let header_drop_max_mv = max(vecmax(header_drop_ref_mv), max(vecmax(header_drop_r1_mv), vecmax(header_drop_r2_mv)))
echo "header_drop_ref_mv = $&header_drop_ref_mv"
echo "header_drop_r1_mv = $&header_drop_r1_mv"
echo "header_drop_r2_mv = $&header_drop_r2_mv"
echo "header_drop_max_mv = $&header_drop_max_mv"
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
