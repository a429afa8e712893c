# ============================================================================
# ctrl.mk    RTL bench and d_cosim build of railmeter_ctrl
# ============================================================================

RTL_SOURCES := rtl/rm_tables_pkg.sv rtl/rm_sync2.sv rtl/rm_ref_window.sv \
               rtl/rm_ring_counter.sv rtl/rm_multiplier.sv rtl/rm_adder.sv \
               rtl/railmeter_ctrl.sv
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
KIT_CELLS   := $(KIT_VERILOG)/sg13g2_udp.v $(KIT_VERILOG)/sg13g2_stdcell.v
COSIM_VVP   := build/cosim/railmeter_cosim.vvp
COSIM_LOG   := build/cosim/iverilog.log

.PHONY: rtl-test cosim cycles

# ----------------------------------------------------------------------------
# RTL bench and d_cosim model
# ----------------------------------------------------------------------------

rtl-test:
	$(PYTHON) benches/rtl.py

# Worst-case clk cycles of the RTL bench into benches/ctrl_cycles.inc, which
# the convert and calibrate decks read. The bench fails while the committed
# file differs from what it measures.
cycles:
	$(PYTHON) benches/rtl.py --cycles

cosim: $(COSIM_VVP)

# Icarus reports 69 messages on the kit's cell model (specify paths that it
# skips, one implicit wire). They stay in the log, and only the project's
# own lines are shown.
$(COSIM_VVP): $(RTL_SOURCES) rtl/railmeter_cosim.sv $(KIT_CELLS)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s railmeter_cosim -o $@ $(KIT_CELLS) $(RTL_SOURCES) \
	  rtl/railmeter_cosim.sv 2> $(COSIM_LOG) || { cat $(COSIM_LOG) >&2; exit 1; }
	grep -v -F '$(KIT_VERILOG)/' $(COSIM_LOG) >&2 || true
