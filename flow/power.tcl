# Power of the routed register at the Liberty in SAR_LIBERTY, with the activity of a gate-level run
source [file join [file dirname [info script]] load.tcl]
foreach name {SAR_VCD SAR_SCOPE} {
  if { ![info exists ::env($name)] } { error "$name is not set" }
}
read_vcd -scope $::env(SAR_SCOPE) $::env(SAR_VCD)
report_power -digits 4
