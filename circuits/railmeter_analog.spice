* ============================================================================
* railmeter_analog.spice    ring channels of the monitor with their enable
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt railmeter_analog vmon vss enable window_done ring_en ref_clk r1_clk r2_clk

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
* ring_en = enable AND NOT window_done reaches the headers without the clock,
* so start-up is timed from the enable pin. stop drives the three header
* gates with their rail pull-downs; ring_en releases the dividers' inner
* clamps.

xenable ring_en window_done enable vmon vss sg13g2_nor2b_1
xstop   stop    ring_en            vmon vss sg13g2_inv_2

* rails_low holds the ring taps and the dividers' states while any headed
* rail is below about half of VMON. The holds are released only once the
* rails are up, so every ring starts from its held pattern rather than
* from all nodes at 0, which settles near the ring's balanced point and
* escapes it slowly; they close again only once a falling rail no longer
* drives the stages. An odd ring has no static state, so while the rails
* are up and rails_low is still high each tap hold pulls against its ring's
* last stage, the price of a start from one pattern.

xsettle  rails_any  vref vr1 vr2 vmon vss sg13g2_nand3_1
xdelay_1 rails_d1   rails_any   vmon vss sg13g2_dlygate4sd3_1
xdelay_2 rails_low  rails_d1    vmon vss sg13g2_dlygate4sd3_1

* off = stop OR rails_low cuts the dividers' outputs: it rises with the
* window's end, before the rails fall, and falls only after rails_low, once
* each divider's state has followed its rail up. Cut by stop alone, an
* output rose with its rail during the ramp, ahead of the state inverter
* that turns it off.

xoff     off  rails_low ring_en   vmon vss sg13g2_nand2b_1


* ----------------------------------------------------------------------------
* Headers
* ----------------------------------------------------------------------------

xhead_ref vmon vss stop vref rm_header
xhead_r1  vmon vss stop vr1  rm_header
xhead_r2  vmon vss stop vr2  rm_header

* ----------------------------------------------------------------------------
* Rings
* ----------------------------------------------------------------------------

xrings vref vr1 vr2 vss rails_low ref_tap r1_tap r2_tap rm_rings

* ----------------------------------------------------------------------------
* Buffers and dividers, each on its channel's headed supply
* ----------------------------------------------------------------------------

xbuf_ref vref vss ref_tap rails_low ref_buf rm_buffer
xbuf_r1  vr1  vss r1_tap  rails_low r1_buf  rm_buffer
xbuf_r2  vr2  vss r2_tap  rails_low r2_buf  rm_buffer

xdiv_ref vref vss ref_buf off  rails_low ref_clk rm_div2
xdiv_r1  vr1  vss r1_buf  off  rails_low r1_clk  rm_div2
xdiv_r2  vr2  vss r2_buf  off  rails_low r2_clk  rm_div2

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

cw_stop    stop    vss 5.0f
cw_off     off     vss 3.0f
cw_vref    vref    vss 5.0f
cw_vr1     vr1     vss 5.0f
cw_vr2     vr2     vss 5.0f
cw_ref_buf ref_buf vss 1.0f
cw_r1_buf  r1_buf  vss 1.0f
cw_r2_buf  r2_buf  vss 1.0f
cw_rails_low rails_low vss 3.0f

.ends railmeter_analog
