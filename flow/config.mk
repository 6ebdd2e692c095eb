# config.mk: the controller emilc_ctrl through the stock OpenROAD flow (ORFS, $FLOW_HOME) on
# ihp-sg13g2 (sg13g2_stdcell). Run by flow/run.sh, which sets WORK_HOME outside the repository
# and EMILC_ROOT to the repository's root. Every setting below is explained where it is set.
ifeq ($(EMILC_ROOT),)
  EMILC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
endif
FLOW_DIR := $(EMILC_ROOT)/flow

export DESIGN_NAME = emilc_ctrl
export DESIGN_NICKNAME = emilc_ctrl
export PLATFORM = ihp-sg13g2

# The RTL is SystemVerilog: read through Yosys's built-in read_slang (SYNTH_HDL_FRONTEND = slang),
# all files at once in the order of the project's file list rtl/emilc_ctrl.f.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES := $(addprefix $(EMILC_ROOT)/,$(shell grep -v -E '^\s*(//|$$)' $(EMILC_ROOT)/rtl/emilc_ctrl.f))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# The SDC's path under a name of the project's own: the flow unsets SDC_FILE before CTS, and
# post_cts.tcl sources the SDC again once the clock tree is built.
export EMILC_SDC_FILE = $(FLOW_DIR)/constraint.sdc
# abc maps for the logic clock (10 ns); set here so that the platform does not guess it from the SDC.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Two corners, repaired together: the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty.
LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
# Hold repair aims 50 ps above zero, so that the sign-off-style report of each corner alone
# (flow/report.tcl) keeps hold >= 0 with the derate. With the SDC's 50 ps hold uncertainty it falls
# short of that aim on one Gray synchroniser's second stage (RSZ-0064): 0.0185 ns left at fast,
# `signoff sim signoff/emilc.toml flow` at 1f3c3a0, 2026-12-21, routed layout
# (docs/failures/flow-hold-sync-pair-margin.md).
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Floorplan: about 4,200 cells and 65,000 um2 at synthesis; the core grows from the utilisation,
# and the power ring needs 20 um between core and die (and a core of 100 um or more).
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 20
export PLACE_DENSITY = 0.60

# Routing tracks on the cells' grid: 0.48 um in x and 0.42 um in y on Metal1..Metal5 (the
# platform's own tracks miss it), and a global-routing layer adjustment of 0.3.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree: Liberty's fanout limit of 8 binds the tree, so leaves of 8 sinks at most, and
# buffers along the root every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree: the SDC is sourced again with the tree built (port budgets from
# the mean clock arrival), then repair_timing and detailed placement (flow/post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Fill with fill cells alone: the decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

# The only seed of the flow, fixed.
export OR_SEED = 1
