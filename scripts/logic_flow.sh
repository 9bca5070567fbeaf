#!/usr/bin/env bash
# ==============================================================================
# logic_flow.sh : rufref_logic through the stock OpenROAD flow
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

: "${PDK_ROOT:?PDK_ROOT is not set}"
: "${FLOW_HOME:?FLOW_HOME is not set}"

root=$PWD
work=$root/build/flow
base=sky130hd/rufref_logic/base
kit_verilog=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# Each step logs to its own file, shown only when the step fails, so that
# standard output holds just the testbench's report and the figures.
step() {
    local log=$1
    shift
    if ! "$@" > "$log" 2>&1; then
        echo "logic_flow: failed: $*" >&2
        tail -n 40 "$log" >&2
        exit 1
    fi
}

# Every run starts from an empty folder, so no result of an earlier run is
# reused.
rm -rf "$work"
mkdir -p "$work"

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

step "$work/synth.log" env TMPDIR=/tmp LOGIC_RTL=rtl/rufref_logic.sv \
    LOGIC_NETLIST="$work/rufref_logic.json" LOGIC_VERILOG="$work/rufref_logic.v" \
    yosys -q -c rtl/synth.tcl

# ------------------------------------------------------------------------------
# Flow, DRC and timing
# ------------------------------------------------------------------------------

flow=(make -C "$FLOW_HOME"
      DESIGN_CONFIG="$root/rtl/flow/config.mk"
      WORK_HOME="$work"
      LOGIC_FLOW_DIR="$root/rtl/flow"
      LOGIC_FLOW_NETLIST="$work/rufref_logic.v"
      NUM_CORES=2)

step "$work/flow.log" "${flow[@]}" finish drc
step "$work/timing.log" "${flow[@]}" run RUN_SCRIPT="$root/scripts/flow_timing.tcl" \
    LOGIC_TIMING_REPORT="$work/timing.rpt"

# ------------------------------------------------------------------------------
# Routed netlist in the testbench
# ------------------------------------------------------------------------------
# The flow's LVS fails as installed, so the routed netlist is simulated
# against the testbench's expectations over every input combination instead.

step "$work/routed_compile.log" iverilog -g2012 -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#1 \
    -o "$work/routed.vvp" rtl/rufref_logic_tb.sv "$work/results/$base/6_final.v" \
    "$kit_verilog/primitives.v" "$kit_verilog/sky130_fd_sc_hd.v"
step "$work/routed_bench.log" vvp -N "$work/routed.vvp" +netlist=6_final.v
cat "$work/routed_bench.log"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

python3 scripts/flow_figures.py \
    --timing         "$work/timing.rpt" \
    --route-metrics  "$work/logs/$base/5_2_route.json" \
    --finish-metrics "$work/logs/$base/6_report.json" \
    --drc            "$work/reports/$base/6_drc.lyrdb"
