# flow/power.tcl: the routed rx_ctrl's power at the typical Liberty corner with the switching
# activity of the logic's own bench (a SAIF of the flops' outputs and the ports, written by
# nattap.flow_power from the harness's run on the model), the flow's extracted parasitics and
# the project's SDC. Environment: POWER_LIB (the Liberty), SDC, RESULTS (the flow's results
# folder: 6_final.odb and 6_final.spef), SAIF. OpenSTA propagates the activity from the annotated
# pins through the logic; report_power prints the groups and the total. A missing input stops.
if {![info exists ::env(SAIF)]} { error "power.tcl: SAIF is not set" }
if {![file readable $::env(SAIF)]} { error "power.tcl: cannot read $::env(SAIF)" }
source [file join [file dirname [info script]] routed.tcl]
load_routed power.tcl POWER_LIB
read_saif -scope rx_ctrl $::env(SAIF)
report_power -digits 5
report_activity_annotation
puts "nattap_power end"
