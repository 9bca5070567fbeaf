# ==============================================================================
# config.mk : OpenROAD flow settings for rufref_logic
# ==============================================================================

export DESIGN_NAME     = rufref_logic
export DESIGN_NICKNAME = rufref_logic
export PLATFORM        = sky130hd

# The flow places the netlist that rtl/synth.tcl writes, the same one that
# cells/rufref_logic.sp is made from, so it skips its own synthesis.
export SYNTH_NETLIST_FILES = $(LOGIC_FLOW_NETLIST)
export VERILOG_FILES       = $(LOGIC_FLOW_NETLIST)
export SDC_FILE            = $(LOGIC_FLOW_DIR)/rufref_logic.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The views nearest the 1.62 V floor and 1.98 V ceiling are 1.60 V and
# 1.95 V. At 1.60 V the ss cells are slower at -40 C than at 100 C (the
# routed block has 0.15 ns less setup slack), so the cold view is the slow
# one. ff at -40 C also leaves less hold slack than at 100 C. The kit has no
# 125 C view.

LOGIC_KIT_LIB         = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LOGIC_KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LOGIC_KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ------------------------------------------------------------------------------
# Floorplan and place
# ------------------------------------------------------------------------------

# The logic cells take about 250 um2. The core is made much wider than
# that so that the platform's power grid, with straps on a 27 um pitch, fits.
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5 5 55 55
export PLACE_DENSITY = 0.30

# ------------------------------------------------------------------------------
# Netlist kept as synthesised
# ------------------------------------------------------------------------------
# Port buffers are left out, since the synthesised cells drive the analog
# loads well within the budget, so the routed block keeps the netlist that
# cells/rufref_logic.sp simulates. Timing-driven placement is turned off
# because it first removes every buffer, pd_n's among them, and so wires en
# straight through to pd_n.

export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
