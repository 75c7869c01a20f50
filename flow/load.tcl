# Routed register at one Liberty corner, with its extracted parasitics
foreach name {SAR_LIBERTY SAR_RESULTS} {
  if { ![info exists ::env($name)] } { error "$name is not set" }
}
set results $::env(SAR_RESULTS)
foreach product {6_final.v 6_final.sdc 6_final.spef} {
  if { ![file exists $results/$product] } { error "no $product in $results" }
}

read_liberty $::env(SAR_LIBERTY)
read_verilog $results/6_final.v
link_design sar_logic
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
