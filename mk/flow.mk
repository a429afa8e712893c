# ============================================================================
# flow.mk    kit's OpenROAD flow of railmeter_ctrl
# ============================================================================

FLOW_HOME      ?= /opt/orfs/flow
FLOW_WORK      ?= build/flow
FLOW_CORES     ?= 2
FLOW_KIT_LIB   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
FLOW_SLOW_LIB  := $(FLOW_KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
FLOW_FAST_LIB  := $(FLOW_KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
FLOW_TYP_LIB   := $(FLOW_KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
FLOW_RESULTS    = $(abspath $(FLOW_WORK))/results/ihp-sg13g2/railmeter_ctrl/base

.PHONY: flow

# ----------------------------------------------------------------------------
# Stock flow, then one timing run for each Liberty corner
# ----------------------------------------------------------------------------
# ORFS runs from the work folder, so that files its tools leave in the
# current folder stay there too. Each timing run loads one corner alone,
# with the extracted RC scaled up at the slow corner and down at the fast.

define flow_timing
	cd $(FLOW_WORK) && FLOW_LIBERTY=$(2) FLOW_RC_FACTOR=$(3) FLOW_RESULTS=$(FLOW_RESULTS) \
	  FLOW_RCX_RULES=$(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules \
	  FLOW_SPEF=$(abspath $(FLOW_WORK))/timing_$(1).spef \
	  RAILMETER_SDC=$(CURDIR)/flow/railmeter_ctrl.sdc \
	  openroad -exit -no_init -no_splash -threads $(FLOW_CORES) $(CURDIR)/flow/sta.tcl \
	  > timing_$(1).log 2>&1 || { tail -n 20 timing_$(1).log; exit 1; }
endef

flow:
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	cd $(FLOW_WORK) && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	  FLOW_HOME=$(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=$(FLOW_CORES) \
	  SLOW_LIB_FILES=$(FLOW_SLOW_LIB) FAST_LIB_FILES=$(FLOW_FAST_LIB) \
	  TYP_LIB_FILES=$(FLOW_TYP_LIB) RAILMETER_SOURCES="$(RTL_SOURCES)" finish
	$(call flow_timing,slow,$(FLOW_SLOW_LIB),1.11)
	$(call flow_timing,fast,$(FLOW_FAST_LIB),0.89)
