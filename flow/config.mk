# ============================================================================
# config.mk    OpenROAD flow settings of railmeter_ctrl
# ============================================================================

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

ifeq ($(and $(RAILMETER_SOURCES),$(SLOW_LIB_FILES),$(FAST_LIB_FILES)),)
  $(error run the flow through make flow, which names the sources and libraries)
endif

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
# Synthesis keeps the hierarchy. Flattened, ABC maps the 400 MHz ring
# counters together with the slow table datapath and leaves them 0.3 ns
# short at the slow corner; mapped apart, they close with 0.9 ns to spare.
# ABC maps for area, a fifth smaller than with its speed script; the ring
# counters then close with about 0.06 ns to spare at the slow corner.

export DESIGN_NAME        = railmeter_ctrl
export DESIGN_NICKNAME    = railmeter_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(addprefix $(PROJECT_ROOT)/,$(RAILMETER_SOURCES))
export SYNTH_HDL_FRONTEND = slang
export SYNTH_HIERARCHICAL = 1
export ABC_AREA           = 1
export SDC_FILE           = $(PROJECT_ROOT)/flow/railmeter_ctrl.sdc
export RAILMETER_SDC      = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Liberty corners
# ----------------------------------------------------------------------------
# The flow repairs both corners at once. The libraries are the kit's own,
# which are newer than the platform's copies, and come from mk/flow.mk so
# that the timing runs after the flow read the same ones.

export CORNERS   = slow fast
export LIB_FILES = $(TYP_LIB_FILES)

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
# One free site beside every cell eases pin access on Metal2, where most of
# the router's violations lie.

export CORE_UTILIZATION                   = 40
export PLACE_DENSITY                      = 0.62
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS                        = $(PROJECT_ROOT)/flow/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the clock tree too. The repair after the
# tree runs from POST_CTS_TCL, once the port budgets follow the tree.

export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.05
export TNS_END_PERCENT        = 100

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------
# Fill goes in after detailed routing, in the flow's own fill step, and
# holds no decap cells. Put in ahead of the router, it left no free site for
# the diode that the antenna repair after detailed routing inserts, and
# detailed placement of that diode failed (DPL-0036).

export FASTROUTE_TCL        = $(PROJECT_ROOT)/flow/fastroute.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
