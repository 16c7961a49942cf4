# lovat_top on the stock ASAP7 platform, with paths taken from where this file lies
LOVAT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM        = asap7
export DESIGN_NAME     = lovat_top
export DESIGN_NICKNAME = lovat

# the d_cosim wrapper stays out, lovat_top is the top
export VERILOG_FILES      = $(sort $(filter-out %/lovat_cosim.sv,$(wildcard $(LOVAT_ROOT)/rtl/lovat_*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LOVAT_ROOT)/flow/lovat_top.sdc

# Leave the adders to Yosys and ABC. The platform's full-adder map gives ripple chains, and the PI's path through
# them missed the slow corner by 635 ps.
export ADDER_MAP_FILE =

# LVT cells, synthesised at the slow corner and repaired at both
export ASAP7_USE_VT    = LVT
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION  = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# repair margins in ps
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 10

export NUM_CORES = 2

# the flow prints its own figures from report.tcl, so the stock per-stage metric reports are left out
export SKIP_REPORT_METRICS = 1
