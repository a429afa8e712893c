# ============================================================================
# ctrl.mk    RTL bench and d_cosim build of railmeter_ctrl
# ============================================================================

RTL_SOURCES := rtl/rm_tables_pkg.sv rtl/rm_sync2.sv rtl/rm_ref_window.sv \
               rtl/rm_ring_counter.sv rtl/rm_multiplier.sv rtl/rm_divider.sv \
               rtl/railmeter_ctrl.sv
COSIM_VVP   := build/cosim/railmeter_cosim.vvp

.PHONY: rtl-test cosim

# ----------------------------------------------------------------------------
# RTL bench and d_cosim model
# ----------------------------------------------------------------------------

rtl-test:
	$(PYTHON) benches/rtl.py

cosim: $(COSIM_VVP)

$(COSIM_VVP): $(RTL_SOURCES) rtl/railmeter_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s railmeter_cosim -o $@ $(RTL_SOURCES) rtl/railmeter_cosim.sv
