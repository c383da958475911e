# flow/config.mk: the design configuration of patap_ctrl (patap's control logic) for the stock OpenROAD flow
# (OpenROAD-flow-scripts, $FLOW_HOME) on the ASAP7 kit. flow/run.sh runs it from the project's root:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow finish
# so every path below counts from the project's root. The flow reads this file before the platform's
# config.mk, which sets its own variables with ?= : a value given here wins.

export PLATFORM    = asap7
export DESIGN_NAME = patap_ctrl
# one name for the block's folders (results/asap7/patap_ctrl/base/...), so that the outputs' paths stay fixed
export FLOW_VARIANT = base

# The RTL: every file of rtl/, read at once by the slang front end (the RTL is SystemVerilog: int parameters,
# generate-if blocks with $fatal, logic, always_ff/always_comb). The slang front end defines SYNTHESIS itself;
# VERILOG_DEFINES names it again so that the define does not hang on the choice of front end (rtl/patap_regs.sv
# keeps its simulation-only port check in an `ifndef SYNTHESIS block).
export VERILOG_FILES      = $(sort $(wildcard rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -DSYNTHESIS

# Constraints in ps and fF (the kit's Liberty units); the first line sets clk_period, which the flow reads with
# sed as ABC's target period.
export SDC_FILE = flow/patap_ctrl.sdc

# Corners. Synthesis and the flow's single-corner steps take the slow libraries (the platform's default is the
# fast corner, which would size the logic for the wrong end). Timing repair sees both ends: setup is met at the
# slow corner (WC: SS, 0.63 V, 100 C) and hold at the fast one (BC: FF, 0.77 V, 25 C). Written with = so that the
# lists, which the platform's config.mk defines after this file, are expanded when they are used.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Repair margins, in ps. The flow repairs with both corners in one session, while the block is timed after it
# one corner a session on the extracted SPEF; the two can differ by some tens of ps (on this block the flow's
# last hold slack, 35.6 ps, and the fast corner's own, 38.5 ps, agreed within 3 ps). Repairing hold to 40 ps
# and setup to 50 ps keeps both positive with margin there. Hold buffers at the fast corner cost setup at the
# slow one; the clk_div period (1666.7 ps) leaves room for both.
export HOLD_SLACK_MARGIN  = 40
export SETUP_SLACK_MARGIN = 50

# The stock post-tree repair is kept (no SKIP_CTS_REPAIR_TIMING, no POST_CTS_TCL): the SDC's port budgets count
# from the clock at the port, not from the tree's mean arrival, so building the tree changes no constraint and
# the stock repair after it already sees what the block is timed against.

# Floorplan. About 1000 cells and 255 flip-flops (some 155 um^2 before buffering, 63 % of it flip-flops): a
# core at 45 % utilisation leaves room for what the flow adds (the routed block ends at 222 um^2 of 402 um^2,
# 55 %: timing-repair and hold buffers, a tie cell for each flip-flop's unused set pin, tap cells) and for the
# router between the dense flip-flop rows (ASAP7's pin access on M1/M2 is the router's bottleneck); a square
# core keeps the two clock trees short; a 2 um margin between core and die edge is the channel in which the
# router brings the 55 pins (on M4/M5 at the edge) to the cells.
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2

# Placement density: the placer's target, a little above the core's utilisation so that the cells and what
# repair adds spread evenly over the core rather than packing into dense clusters; with it the detailed router
# ends with no violation.
export PLACE_DENSITY = 0.55
