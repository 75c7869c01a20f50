# Delays for the gate-level simulation
source [file join [file dirname [info script]] load.tcl]
if { ![info exists ::env(SAR_SDF)] } { error "SAR_SDF is not set" }
write_sdf -divider . -include_typ -no_timestamp -no_version $::env(SAR_SDF)
