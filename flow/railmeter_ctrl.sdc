# ============================================================================
# railmeter_ctrl.sdc    timing constraints of the conversion controller
# ============================================================================

source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# The ring clocks are the divided ring oscillators, at most 400 MHz. The
# kit's clock gate on clk needs no clock of its own, since the timer carries
# clk through it and checks its enable against clk.

create_clock -name clk     -period 20.0 [get_ports clk]
create_clock -name ref_clk -period 2.5  [get_ports ref_clk]
create_clock -name r1_clk  -period 2.5  [get_ports r1_clk]
create_clock -name r2_clk  -period 2.5  [get_ports r2_clk]

# Jitter and margin
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# The four clocks are free-running against one another. Flags cross through
# two-flop synchronisers, the counts are copied into the clk domain only
# after the stopped flags, and the window length select (fast) is registered
# in the clk domain before run rises, so no path between domains is timed.
set_clock_groups -asynchronous \
  -group [get_clocks clk] \
  -group [get_clocks ref_clk] \
  -group [get_clocks r1_clk] \
  -group [get_clocks r2_clk]

# ----------------------------------------------------------------------------
# Asynchronous clears
# ----------------------------------------------------------------------------
# enable clears the clk domain. Past the synchroniser's first stage, every
# register it clears keeps its cleared value, and the clock gate stays shut,
# until enable_sync rises two clk edges after the release, so the release
# needs no recovery check. ring_en clears the ring domains and is released
# while the dividers still hold the ring clocks low.
set_false_path -from [get_ports {enable ring_en}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# ring_en comes from the analog block's nor2b gate, the rest from buffers.

set static_inputs [get_ports {range cal proc_code[*] offset[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X \
  [get_ports {clk enable ref_clk r1_clk r2_clk range cal proc_code[*] offset[*]}]
set_driving_cell -lib_cell sg13g2_nor2b_1 -pin Y [get_ports ring_en]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------
# Half the clk period on each side of the boundary, counted from the mean
# clock arrival at the registers once the tree is built. The static inputs
# are registered at the start of a conversion.

set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 10.0 $static_inputs
set_input_delay  {*}$outside -min 0.0  $static_inputs
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0  [all_outputs]
