* calibrate: one fast-window calibration of the whole circuit
* ============================================================================
* calibrate.sp    process code from one fast calibration
* ============================================================================

.include ../circuits/railmeter_analog.spice
.include ../circuits/rm_rings.spice
.include harness.spice
.include ctrl_cycles.inc

* reltol=5e-4, as in the convert deck: at tt, 85 C a tolerance of 1e-3
* stopped inside the window with "Timestep too small".
.option reltol=5e-4
.model railmeter_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/railmeter_cosim.vvp"]
.csparam expected = {proc_expected}

* ----------------------------------------------------------------------------
* Read and stop times
* ----------------------------------------------------------------------------
* The controller's worst-case cycle count of a fast calibration, counted
* from the clk edge after enable rises, sets the read time, with a margin
* of 20 cycles. The run stops two cycles later.

.param enable_time   = 400n
.param clk_period    = 20n
.param margin_cycles = 20
.param read_time     = {enable_time + (cycles_fast_calibration + margin_cycles) * clk_period}
.csparam read_time   = {read_time}
.csparam stop_time   = {read_time + 2 * clk_period}

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

vsource vsrc    0 {vdd}
rsource vsrc    vmon 5
venable en_src  0 pwl(0 0 {enable_time} 0 {enable_time + 0.2n} 1.2)
renable en_src  enable_pin 50
vrange  range_pin 0 1.2
vcal    cal_pin   0 1.2

xh vmon 0 enable_pin range_pin cal_pin done_a
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 rm_harness

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(done_a) v(c11) v(c12) v(c13) v(c14)
* Largest step 1 ns: inside the window the ring edges hold the step near
* 33 ps on average, and outside it nothing switches but the controller's
* digital clock, which puts no time point into the analog solution.
tran 1n $&stop_time
meas tran done find v(done_a) at=$&read_time
meas tran b11  find v(c11)    at=$&read_time
meas tran b12  find v(c12)    at=$&read_time
meas tran b13  find v(c13)    at=$&read_time
meas tran b14  find v(c14)    at=$&read_time
* code[14:12] is the node (coordinate + 2) and code[11:10] the fraction in
* quarters, so the nearest whole coordinate adds code[11], a half rounding up.
let node     = (b12 gt 0.6) + 2 * (b13 gt 0.6) + 4 * (b14 gt 0.6)
let process  = node + (b11 gt 0.6) - 2
let proc_err = abs(process - expected)
* A calibration that never ends prints no proc_err, so the run gives no value.
if done gt 0.6
  print process
  print proc_err
else
  echo "calibration gave no done"
end
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
