* rings: divided ring periods and their ratios
* ============================================================================
* rings.sp    divided ring periods, ratios and M
* ============================================================================
* Edges are counted from 12 ns on, past start-up at every corner. The
* reference is averaged over two divided periods and R1 and R2 over four,
* which fits in 64 ns at the slowest reference (ss, 1.08 V, 85 C). The run
* halts once the last of those edges has come, so 64 ns is its longest
* length. It starts from 0 V (uic) because the operating point with the
* channels off failed to converge for some mismatch samples at ss, 1.08 V,
* where the headed rails float on leakage alone.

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
save v(ref_clk) v(r1_clk) v(r2_clk)
let half = 0.5 * vmon_level
stop when time > 12n
tran 10p 64n uic

* Halt and resume until each clock has its rises past 12 ns: three of the
* reference, five of R1 and R2. Rises are counted in the saved vectors, and
* the run halts again at the next rise of the first clock still short. A
* run that reaches 64 ns ends the loop and fails its measurement.
let waits = 0
let short = 1
while short gt 0
  let last = length(time) - 1
  let late = time[0,last-1] gt 12e-9
  let high = v(ref_clk) gt half
  let ref_rises = mean((high[1,last] gt high[0,last-1]) * late) * last
  let high = v(r1_clk) gt half
  let r1_rises = mean((high[1,last] gt high[0,last-1]) * late) * last
  let high = v(r2_clk) gt half
  let r2_rises = mean((high[1,last] gt high[0,last-1]) * late) * last
  let short = (ref_rises lt 3) + (r1_rises lt 5) + (r2_rises lt 5)
  let ended = time[last] ge 63.9e-9
  if (ended gt 0) or (waits ge 40)
    break
  end
  if ref_rises lt 3
    delete all
    stop when v(ref_clk) < $&half
    resume
    delete all
    stop when v(ref_clk) > $&half
    resume
  else
    if r1_rises lt 5
      delete all
      stop when v(r1_clk) < $&half
      resume
      delete all
      stop when v(r1_clk) > $&half
      resume
    else
      if r2_rises lt 5
        delete all
        stop when v(r2_clk) < $&half
        resume
        delete all
        stop when v(r2_clk) > $&half
        resume
      end
    end
  end
  let waits = waits + 1
end
delete all

* divided periods
meas tran ref_a when v(ref_clk)=$&half rise=1 td=12n > /dev/null
meas tran ref_b when v(ref_clk)=$&half rise=3 td=12n > /dev/null
meas tran r1_a  when v(r1_clk)=$&half  rise=1 td=12n > /dev/null
meas tran r1_b  when v(r1_clk)=$&half  rise=5 td=12n > /dev/null
meas tran r2_a  when v(r2_clk)=$&half  rise=1 td=12n > /dev/null
meas tran r2_b  when v(r2_clk)=$&half  rise=5 td=12n > /dev/null
let t_ref_ns = (ref_b - ref_a) / 2 * 1e9
let t_r1_ns  = (r1_b - r1_a) / 4 * 1e9
let t_r2_ns  = (r2_b - r2_a) / 4 * 1e9

* ratios
let ratio_r1     = t_ref_ns / t_r1_ns
let ratio_r2     = t_ref_ns / t_r2_ns
let m_value      = (ratio_r1 - ratio_r2) / ratio_r1
let ratio_min    = min(ratio_r1, ratio_r2)
let t_div_min_ns = min(min(t_ref_ns, t_r1_ns), t_r2_ns)
echo "t_ref_ns = $&t_ref_ns"
echo "t_r1_ns = $&t_r1_ns"
echo "t_r2_ns = $&t_r2_ns"
echo "ratio_r1 = $&ratio_r1"
echo "ratio_r2 = $&ratio_r2"
echo "m_value = $&m_value"
echo "ratio_min = $&ratio_min"
echo "t_div_min_ns = $&t_div_min_ns"
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
