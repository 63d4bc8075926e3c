# ---------------------------------------------------------------------------
# config.mk   OpenROAD flow settings of calctl on sky130hd
# ---------------------------------------------------------------------------

CALCTL_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CALCTL_ROOT := $(abspath $(CALCTL_FLOW)/../..)
CALCTL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

export DESIGN_NAME        = calctl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(CALCTL_ROOT)/rtl/calctl.sv
export SDC_FILE           = $(CALCTL_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# ---------------------------------------------------------------------------
# Timing corners
# ---------------------------------------------------------------------------

# The modulator runs from 1.62 to 1.98 V over -40 to 85 C. The slow view is
# ss at 1.60 V, the kit's nearest voltage under 1.62 V, and the fast view is
# ff at 1.95 V, the highest it has, 30 mV short of the range's top. Both are
# taken at -40 C, the cold end of the range. On this design the cold ss view
# leaves less setup slack than ss at 100 C, and the cold ff view less hold
# slack than ff at 100 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CALCTL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CALCTL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------------------
# Floorplan, repair and route
# ---------------------------------------------------------------------------

# Hold is repaired to 0.1 ns, so that the fast corner keeps some slack when
# the layout is extracted again with other RC rules than the flow's.
# Two cores are enough, and other benches share the machine in CI.
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export HOLD_SLACK_MARGIN  = 0.10
export OR_SEED            = 7
export NUM_CORES          = 2

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(CALCTL_FLOW)/corner_slack.tcl
