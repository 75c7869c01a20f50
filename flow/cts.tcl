# Clock gates and output flops, ahead of the clock tree

# Every output leaves from a flop, sized up so that it settles within its budget at
# the slow corner. The flow's own repair leaves flops at their mapped size.
set block [ord::get_db_block]
foreach port [$block getBTerms] {
  if { [$port getIoType] != "OUTPUT" } { continue }
  foreach pin [[$port getNet] getITerms] {
    set inst [$pin getInst]
    if { [$pin isOutputSignal] && [[$inst getMaster] getName] == "sky130_fd_sc_hd__dfrtp_1" } {
      replace_cell [$inst getName] sky130_fd_sc_hd__dfrtp_4
    }
  }
}

# Each gate drives its two to ten flops itself. A tree behind a gate would add
# about 0.5 ns to the output budget at the slow corner, and clock power every cycle.
set gated {}
foreach inst [$block getInsts] {
  if { [string match sky130_fd_sc_hd__dlclkp* [[$inst getMaster] getName]] } {
    set clock [[$inst findITerm GCLK] getNet]
    if { [llength [$clock getITerms]] > 3 } {
      replace_cell [$inst getName] sky130_fd_sc_hd__dlclkp_4
    }
    lappend gated [$clock getName]
  }
}
if { [llength $gated] != 10 } { error "expected 10 gated clocks, found [llength $gated]" }
set_cts_config -skip_nets $gated
