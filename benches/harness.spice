* ============================================================================
* harness.spice    whole circuit with the controller in d_cosim
* ============================================================================
* The deck that includes this file defines the model railmeter_cosim (d_cosim
* with the compiled wrapper) and the bridge models below are set to 10 ps, so
* that the kit cells, not XSPICE, give the crossings their delays.
*
* The controller's 50 MHz clock is an XSPICE digital oscillator (rm_clk),
* rising at 10 ns and every 20 ns after, as the pulse source it replaces. The
* controller is RTL here, so its clock reaches no transistor. The analog edges
* of that source forced about 130 time points in every clock period between
* the windows, about a quarter of the convert run's CPU time (design note on
* the whole-circuit runs near signoff's time limit).

.subckt rm_harness vmon vss enable_pin range_pin cal_pin
+ done_a c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14

* ----------------------------------------------------------------------------
* Monitor
* ----------------------------------------------------------------------------

xanalog vmon vss enable_pin window_done ring_en ref_clk r1_clk r2_clk railmeter_analog

* ----------------------------------------------------------------------------
* Receivers into the controller
* ----------------------------------------------------------------------------

xrx_en   en_rx   enable_pin vmon vss sg13g2_buf_1
xrx_ren  ren_rx  ring_en    vmon vss sg13g2_buf_1
xrx_ref  ref_rx  ref_clk    vmon vss sg13g2_buf_1
xrx_r1   r1_rx   r1_clk     vmon vss sg13g2_buf_1
xrx_r2   r2_rx   r2_clk     vmon vss sg13g2_buf_1

* ----------------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------------

aclk vss d_clk rm_clk
ainputs [en_rx ren_rx ref_rx r1_rx r2_rx range_pin cal_pin]
+ [d_en d_ren d_ref d_r1 d_r2 d_range d_cal] rm_adc
adut [d_clk d_en d_ren d_ref d_r1 d_r2 d_range d_cal]
+ [d_wd d_done d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ railmeter_cosim

* ----------------------------------------------------------------------------
* Controller outputs
* ----------------------------------------------------------------------------

awindow [d_wd] [wd_a] rm_dac
xtx_wd window_done wd_a vmon vss sg13g2_buf_1
aoutputs [d_done d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9 d_c10 d_c11 d_c12 d_c13 d_c14]
+ [done_a c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14] rm_dac

* The control input is vss, so the frequency is 50 MHz at any level.
.model rm_clk d_osc cntl_array=[-1 1] freq_array=[50e6 50e6] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p
.model rm_adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model rm_dac dac_bridge out_low=0 out_high=1.2 t_rise=10p t_fall=10p
.ends rm_harness
