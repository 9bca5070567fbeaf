# ==============================================================================
# synth.tcl : trim and enable logic onto sky130_fd_sc_hd
# ==============================================================================

yosys -import

proc setting {name default} {
    if {[info exists ::env($name)]} {
        return $::env($name)
    }
    return $default
}

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}

set top     rufref_logic
set rtl     [setting LOGIC_RTL     rtl/rufref_logic.sv]
set netlist [setting LOGIC_NETLIST build/logic/rufref_logic.json]
set verilog [setting LOGIC_VERILOG [file rootname $netlist].v]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Keep abc to x1 and x2 cells, since every sel_n drives only small PMOS
# gates. Without the lpflow exclusion abc picks isolation cells for AND terms.
set dont_use {*_0 *_4 *_6 *_8 *_12 *_16 *lpflow* *clk* *dly* *probe*}

# ------------------------------------------------------------------------------
# Read and elaborate
# ------------------------------------------------------------------------------

read_slang $rtl --top $top
read_liberty -lib $liberty
hierarchy -check -top $top
synth -flatten -top $top

# ------------------------------------------------------------------------------
# Map to cells
# ------------------------------------------------------------------------------

set abc_args [list -liberty $liberty]
foreach pattern $dont_use {
    lappend abc_args -dont_use $pattern
}
abc {*}$abc_args
opt_clean -purge

# A port-to-port wire has no SPICE form, so pd_n gets its own buffer.
insbuf -buf sky130_fd_sc_hd__buf_1 A X

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

# Anything abc left unmapped is a latch or flop, which this block must not have.
select -assert-none {t:$*}
check -assert
stat -liberty $liberty

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

# Only the top is written, since the liberty blackboxes would add every kit cell.
# The JSON becomes the SPICE cell and the Verilog feeds the flow, so the
# routed block and the simulated cell share one netlist.
file mkdir [file dirname $netlist]
file mkdir [file dirname $verilog]
select $top
write_json -selected $netlist
write_verilog -noattr -selected $verilog
