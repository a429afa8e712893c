* pulling: fine-window ring counts with the channels on a shared supply and ground impedance against ideal rails
* ============================================================================
* pulling.sp    injection pulling between the rings through the shared rails
* ============================================================================
* The three channels share VMON and VSS, and each pin reaches the source
* or ground through the macro's expected impedance, 5 ohm and 1 nH. Each
* channel's current pulses then move the rail that the other two run from,
* which can pull a ring towards a small-integer ratio with the reference.
* The same channels run a second time on ideal rails (1 nOhm, no
* inductance) at the mean pin voltage of the first run, so the static
* drop of the impedance, which the monitor reads as the lower voltage at
* its pins that it is, falls out and the pulling alone is left. Left in,
* 0.69 mV of drop moved R2's count by 3.0 at tt, 1.08 V, 0 C.
*
* A fine window counts the divided ring rises over 1024 divided reference
* periods (FINE_LOG2 in rtl/railmeter_ctrl.sv). Each run measures the
* average reference period over three periods and R1's and R2's over five,
* from the first rises past 12 ns, and takes the count as 1024 times the
* period ratio: the fine window's count averaged over the counters' start
* phase. One count is a ratio change of 1/1024; the edges are good to
* about 1 ps, some 0.07 count over this window. The window sees the pull
* at the rings' phases of its own 30 to 50 ns, not a whole beat: four
* reference periods moved the figures by up to 0.3 count. A full window
* would take 1024 reference periods, about 13 us, some 3000 CPU s a run.

.include ../circuits/railmeter_analog.spice
.include ../circuits/rm_rings.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* zr and zl are the pins' series impedance; the ideal run sets them to
* 1 nOhm and 0 and lowers the source by the first run's mean drop.

.param zr = 5
.param zl = 1n
.param drop = 0

vsource vsrc    0 {vdd - drop}
rz_vmon vsrc    vmon_z {zr}
lz_vmon vmon_z  vmon   {zl}
rz_vss  vss     vss_z  {zr}
lz_vss  vss_z   0      {zl}
vbench  vbench  0 {vdd}

* ----------------------------------------------------------------------------
* Enable, window_done and loads, through kit cells on the bench supply
* ----------------------------------------------------------------------------

venable en_src 0 pwl(0 0 2n 0 2.1n {vdd})
renable en_src en_in 100
xenable enable en_in vbench 0 sg13g2_buf_1
xtie    window_done  vbench 0 sg13g2_tielo

xdut vmon vss enable window_done ring_en ref_clk r1_clk r2_clk railmeter_analog

xload_en  load_en  ring_en vbench 0 sg13g2_buf_1
xload_ref load_ref ref_clk vbench 0 sg13g2_buf_1
xload_r1  load_r1  r1_clk  vbench 0 sg13g2_buf_1
xload_r2  load_r2  r2_clk  vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Each run halts once every clock has its rises past 12 ns: four of the
* reference, six of R1 and R2. The stop time, 12 ns and six of the
* slowest reference periods of the grid (15.9 ns at ss, 1.08 V, 85 C),
* only ends a run whose clock has stopped, and its measurement then fails.

.csparam vmon_level = {vdd}

.control
set num_threads=1
save v(ref_clk) v(r1_clk) v(r2_clk) v(vmon) v(vss)
let half = 0.5 * vmon_level
let fine_window = 1024
let runs = 0
while runs lt 2
  stop when time > 12n
  tran 10p 108n uic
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
    let short = (ref_rises lt 4) + (r1_rises lt 6) + (r2_rises lt 6)
    let ended = time[last] ge 107.9e-9
    if (ended gt 0) or (waits ge 40)
      break
    end
    if ref_rises lt 4
      delete all
      stop when v(ref_clk) < $&half
      resume
      delete all
      stop when v(ref_clk) > $&half
      resume
    else
      if r1_rises lt 6
        delete all
        stop when v(r1_clk) < $&half
        resume
        delete all
        stop when v(r1_clk) > $&half
        resume
      else
        if r2_rises lt 6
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

  meas tran ref_a when v(ref_clk)=$&half rise=1 td=12n > /dev/null
  meas tran ref_b when v(ref_clk)=$&half rise=4 td=12n > /dev/null
  meas tran r1_a  when v(r1_clk)=$&half  rise=1 td=12n > /dev/null
  meas tran r1_b  when v(r1_clk)=$&half  rise=6 td=12n > /dev/null
  meas tran r2_a  when v(r2_clk)=$&half  rise=1 td=12n > /dev/null
  meas tran r2_b  when v(r2_clk)=$&half  rise=6 td=12n > /dev/null
  let r1_count = fine_window * ((ref_b - ref_a) / 3) / ((r1_b - r1_a) / 5)
  let r2_count = fine_window * ((ref_b - ref_a) / 3) / ((r2_b - r2_a) / 5)
  let rail = v(vmon) - v(vss)
  meas tran rail_avg avg rail from=$&ref_a to=$&ref_b > /dev/null
  let rail_drop = vmon_level - rail_avg
  if runs eq 0
    set shared = $curplot
    alterparam zr = 1e-9
    alterparam zl = 0
    alterparam drop = $&rail_drop
    reset
  end
  let runs = runs + 1
end

* the shared run's plot holds its counts at full precision
let r1_count_shared = {$shared}.r1_count
let r2_count_shared = {$shared}.r2_count
let r1_count_ideal  = r1_count
let r2_count_ideal  = r2_count
let r1_count_change = r1_count_shared - r1_count_ideal
let r2_count_change = r2_count_shared - r2_count_ideal
let count_change_max = max(abs(r1_count_change), abs(r2_count_change))
let rail_drop_mv = {$shared}.rail_drop * 1e3
let ideal_drop_mv = rail_drop * 1e3
echo "r1_count_shared = $&r1_count_shared"
echo "r1_count_ideal = $&r1_count_ideal"
echo "r2_count_shared = $&r2_count_shared"
echo "r2_count_ideal = $&r2_count_ideal"
echo "r1_count_change = $&r1_count_change"
echo "r2_count_change = $&r2_count_change"
echo "count_change_max = $&count_change_max"
echo "rail_drop_mv = $&rail_drop_mv"
echo "ideal_drop_mv = $&ideal_drop_mv"
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
