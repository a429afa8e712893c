* rings_core: drawn rings alone, frequency of R1 and R2 against the reference
* ============================================================================
* rings_core.sp    ring frequencies of the core against the reference
* ============================================================================
* Each tap drives a channel buffer, as in railmeter_analog. The rings run
* straight from the supply, without headers, so the figure judges the core.

.include ../circuits/rm_buffer.spice

* ----------------------------------------------------------------------------
* Supply and stop, released at 2 ns
* ----------------------------------------------------------------------------

vsupply vdd 0 {vdd}
vstop   stop_src 0 pulse({vdd} 0 2n 100p 100p 1u 2u)
rstop   stop_src stop 100

* ----------------------------------------------------------------------------
* Rings and their buffers
* ----------------------------------------------------------------------------

xref vdd 0 stop ref_tap rm_ring_ref
xr1  vdd 0 stop r1_tap  rm_ring_r1
xr2  vdd 0 stop r2_tap  rm_ring_r2

xbuf_ref vdd 0 ref_tap 0 ref_buf rm_buffer
xbuf_r1  vdd 0 r1_tap 0  r1_buf  rm_buffer
xbuf_r2  vdd 0 r2_tap 0  r2_buf  rm_buffer

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Periods are averaged over whole cycles after the first two, which the
* release of the hold still shapes.

.csparam half = {vdd / 2}

.control
set num_threads=1
save v(ref_tap) v(r1_tap) v(r2_tap)
tran 10p 60n
meas tran ref_a when v(ref_tap)=$&half rise=3 > /dev/null
meas tran ref_b when v(ref_tap)=$&half rise=6 > /dev/null
meas tran r1_a  when v(r1_tap)=$&half  rise=3 > /dev/null
meas tran r1_b  when v(r1_tap)=$&half  rise=8 > /dev/null
meas tran r2_a  when v(r2_tap)=$&half  rise=3 > /dev/null
meas tran r2_b  when v(r2_tap)=$&half  rise=8 > /dev/null
let t_ref = (ref_b - ref_a) / 3
let t_r1  = (r1_b - r1_a) / 5
let t_r2  = (r2_b - r2_a) / 5
let t_ref_ns = t_ref * 1e9
let t_r1_ns  = t_r1 * 1e9
let t_r2_ns  = t_r2 * 1e9
let ratio_min = min(t_ref / t_r1, t_ref / t_r2)
echo "t_ref_ns = $&t_ref_ns"
echo "t_r1_ns = $&t_r1_ns"
echo "t_r2_ns = $&t_r2_ns"
echo "ratio_min = $&ratio_min"
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
