# Figures of the routed controller at each corner

set figures [open [file join $::env(REPORTS_DIR) katsar_figures.txt] w]

# Return the worst slack in ns, or nothing when no path is timed
proc worst_slack {corner min_max args} {
    set worst ""
    foreach path_end [find_timing_paths -path_delay $min_max -corner $corner \
                          -group_path_count 1 -sort_by_slack {*}$args] {
        set slack [expr {[$path_end slack] * 1e9}]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# Count the reset pins that carry a recovery check
set reset_pins [get_pins -hierarchical */RESET_B]
set checked 0
foreach pin $reset_pins {
    if {[llength [find_timing_paths -path_delay max -to $pin]] > 0} {
        incr checked
    }
}
puts $figures "reset_pins [llength $reset_pins]"
puts $figures "reset_pins_checked $checked"

# Write slack and power at each corner
foreach corner $::env(CORNERS) {
    puts $figures "setup_slack_ns_$corner [worst_slack $corner max]"
    puts $figures "hold_slack_ns_$corner [worst_slack $corner min]"
    puts $figures "recovery_slack_ns_$corner [worst_slack $corner max -to $reset_pins]"
    puts $figures "removal_slack_ns_$corner [worst_slack $corner min -to $reset_pins]"
    set power [sta::design_power [sta::find_scene $corner]]
    puts $figures "power_uw_$corner [expr {[lindex $power 3] * 1e6}]"
}

# Count antenna violations after fill
puts $figures "antenna_violations [check_antennas]"

# Count the cells other than fill, and their area
set block [ord::get_db_block]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {![$master isFiller]} {
        incr cells
        set area [expr {$area + double([$master getWidth]) * [$master getHeight]}]
    }
}
set microns [$block getDbUnitsPerMicron]
set die [$block getDieArea]
puts $figures "cells $cells"
puts $figures "cell_area_um2 [expr {$area / $microns / $microns}]"
puts $figures "die_area_um2 [expr {double([$die dx]) * [$die dy] / $microns / $microns}]"
close $figures
