# Clock network of the SAR register, built ahead of the tree builder

set block [ord::get_db_block]

# Each gate drives its three to twelve flops itself. A tree behind a gate would add
# about 0.5 ns to the output budget at the slow corner, and clock power every cycle.
# Only a gate with more than eight flops (the output register's) is sized up to
# dlclkp_4. The phase and bank gates keep their mapped dlclkp_1, which draws about
# 0.4 uW less and still leaves the bank drives 0.37 ns inside the budget.
set gated {}
foreach inst [$block getInsts] {
  if { [string match sky130_fd_sc_hd__dlclkp* [[$inst getMaster] getName]] } {
    set clock [[$inst findITerm GCLK] getNet]
    if { [llength [$clock getITerms]] > 9 } {
      replace_cell [$inst getName] sky130_fd_sc_hd__dlclkp_4
    }
    lappend gated [$clock getName]
  }
}
# phases, three bank groups, output register
if { [llength $gated] != 5 } { error "expected 5 gated clocks, found [llength $gated]" }

# One clkbuf_2 drives the 9 sinks of clk (the five gates and the four counter flops,
# about 40 fF), with a 0.36 ns edge at the slow corner. The tree builder would put a
# tree of clkbuf_8 here, which took a third of the register's power when it had 19
# sinks. We keep one buffer rather than none so that this net's charge stays in the
# register's own power figure. A clkbuf_4 gives a 0.21 ns edge for 0.9 uW more.
insert_buffer -buffer_cell sky130_fd_sc_hd__clkbuf_2 -net clk -buffer_name clock_buffer -net_name clock
set_cts_config -skip_nets [concat clk $gated]

# The clock network is final from here on, so repair must see its delays. With an
# ideal clock it inserted 38 hold buffers, then upsized 40 cells to win back setup.
set_propagated_clock [all_clocks]

# Output flops keep their mapped size (dfrtp_1). Into a port's load, it reaches Q
# about 0.2 ns before a dfrtp_4 at the slow corner.
