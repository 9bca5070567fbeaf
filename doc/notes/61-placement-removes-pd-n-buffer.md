# Routed logic lost the pd_n buffer

## Seen in

The cell counts of the routed netlist against the synthesised one. With the flow's defaults, 40 port buffers were added, all of them clkdlybuf4s15_1 delay cells. With port buffering off, pd_n was driven by a dlygate4sd3_1 hold cell instead of the synthesised buf_1.

## Cause

Timing-driven global placement starts with remove_buffers, which took out the buf_1 that `rtl/synth.tcl` inserts between en and pd_n. That left en wired straight to pd_n, a feedthrough with no delay, which then failed the 0.05 ns hold margin, so hold repair put in a delay cell.

## Fix

`rtl/flow/config.mk` sets DONT_BUFFER_PORTS and turns GPL_TIMING_DRIVEN off. The routed netlist then holds the 47 synthesised cells of `cells/rufref_logic.sp`, with no repair needed at either corner.
