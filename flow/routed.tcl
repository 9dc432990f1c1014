# flow/routed.tcl: sourced by sta.tcl and power.tcl. load_routed LIB: the routed rx_ctrl with one
# Liberty, read from the environment's RESULTS (the flow's results folder: 6_final.odb and
# 6_final.spef) and SDC (the project's constraints, 5 % derate), its clocks propagated. `what`
# names the caller in its errors; a variable not set or a file not readable stops.
proc load_routed {what lib_var} {
    foreach v [list $lib_var SDC RESULTS] {
        if {![info exists ::env($v)]} { error "$what: $v is not set" }
    }
    set odb  $::env(RESULTS)/6_final.odb
    set spef $::env(RESULTS)/6_final.spef
    foreach f [list $::env($lib_var) $odb $spef $::env(SDC)] {
        if {![file readable $f]} { error "$what: cannot read $f" }
    }
    read_liberty $::env($lib_var)
    read_db $odb
    read_sdc $::env(SDC)
    read_spef $spef
    set_propagated_clock [all_clocks]
}
