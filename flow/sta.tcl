# flow/sta.tcl: the routed rx_ctrl timed at one Liberty corner, one corner loaded at a time,
# with the project's SDC (5 % derate) and the parasitics the flow extracted (6_final.spef).
# Environment: STA_CORNER (a name), STA_LIB (its Liberty), SDC, RESULTS (the flow's results
# folder: 6_final.odb and 6_final.spef are read from it). Every figure is a line
#   nattap_sta <corner> <name> <value>
# and the last line is "nattap_sta <corner> end". A missing input stops with an error.
if {![info exists ::env(STA_CORNER)]} { error "sta.tcl: STA_CORNER is not set" }
set corner $::env(STA_CORNER)
source [file join [file dirname [info script]] routed.tcl]
load_routed sta.tcl STA_LIB

proc fig {name value} { puts [format "nattap_sta %s %s %.4f" $::corner $name $value] }

fig setup_slack_ns [worst_slack -max]
fig hold_slack_ns  [worst_slack -min]
fig setup_tns_ns   [total_negative_slack -max]
fig hold_tns_ns    [total_negative_slack -min]

# The derate the slack was read with, measured: the worst register-launched path's arrival with
# the SDC's derate against the same path's with none (all of its delays are cells and wires,
# the launch clock's included, so the ratio is the derate itself)
# (a later find_timing_paths frees the paths an earlier one returned: each call's figures are
# read before the next)
proc worst_path {min_max args} {
    set best ""
    foreach pe [find_timing_paths -path_delay $min_max -group_path_count 1 \
                    -from [all_registers -clock_pins] {*}$args] {
        if {$best eq "" || [get_property $pe slack] < [get_property $best slack]} { set best $pe }
    }
    if {$best eq ""} { error "sta.tcl: no register-launched $min_max path" }
    return [list [get_full_name [get_property $best endpoint]] \
                 [get_property [lindex [get_property $best points] end] arrival]]
}
lassign [worst_path max] end_late late_d
lassign [worst_path min] end_early early_d
unset_timing_derate
set late_n  [lindex [worst_path max -to [get_pins $end_late]] 1]
set early_n [lindex [worst_path min -to [get_pins $end_early]] 1]
# OpenSTA adds delays in single precision: a path's arrival carries a relative rounding of about
# 1e-6, 1e-4 % of a derate (4.9999019 and 5.0000110 % on the two paths at the fast corner of one
# routed result, doc/failures.rst F3), so the derate is kept to 0.001 %
fig derate_late_pct  [expr {round(1e5 * ($late_d / $late_n - 1.0)) / 1000.0}]
fig derate_early_pct [expr {round(1e5 * (1.0 - $early_d / $early_n)) / 1000.0}]

report_design_area
puts "nattap_sta $corner end"
