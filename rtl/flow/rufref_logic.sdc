# ==============================================================================
# rufref_logic.sdc : EN and trim budgets for the logic block
# ==============================================================================

current_design rufref_logic

# ------------------------------------------------------------------------------
# Budgets
# ------------------------------------------------------------------------------
# The outputs drive transistor gates, not flops, so a virtual clock stands
# for the time an input edge may take to reach the analog blocks. 10 ns is
# far inside the analog time constants, which are microseconds, and still
# fails a route or a drive that is grossly slow.

set enable_budget 10.0
set trim_cycles   10

create_clock -name budget -period $enable_budget

set_input_delay  0 -clock budget [all_inputs]
set_output_delay 0 -clock budget [all_outputs]

# The trim pins are static, set once at trim, so trim to sel_n gets ten
# budget periods. The hold check stays at the launch edge, where with zero
# external delay its slack is the shortest input to output delay.
set_multicycle_path -setup $trim_cycles             -from [get_ports {trim[*]}]
set_multicycle_path -hold  [expr {$trim_cycles - 1}] -from [get_ports {trim[*]}]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------
# Loads are the analog gates plus about 100 um of route. pd reaches eight
# transistors in the amplifier, bias and start-up (3.2 um2 of gate), pd_n one
# in the mirror, and each sel_n one tap switch (0.42 um2).

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.050 [get_ports pd]
set_load 0.020 [get_ports pd_n]
set_load 0.010 [get_ports {sel_n[*]}]
