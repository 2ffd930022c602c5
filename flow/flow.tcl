# Controller flow on the stock ORFS platform

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
if {[info exists env(FLOW_HOME)] && $env(FLOW_HOME) ne ""} {
    set flow_home $env(FLOW_HOME)
} else {
    set flow_home /opt/orfs/flow
}
set corners {slow fast}
set threads 2

# Return the CPU seconds of the finished child processes
proc child_cpu {} {
    set handle [open /proc/self/stat r]
    set stat [read $handle]
    close $handle
    set fields [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    return [expr {double([lindex $fields 13] + [lindex $fields 14]) / [exec getconf CLK_TCK]}]
}

proc stop {message} {
    puts $message
    puts "flow failed"
    exit 1
}

# Clear the results of an earlier run
foreach folder {objects logs results reports} {
    file delete -force [file join $work $folder]
}
file mkdir $work

# Run every step, keeping the whole log and printing the step names
set command [list make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
                 WORK_HOME=$work NUM_CORES=$threads finish]
set log_path [file join $work flow.log]
puts "running ORFS from $flow_home into $work"
flush stdout
set wall_start [clock milliseconds]
set cpu_start [child_cpu]
set log [open $log_path w]
set pipe [open |[list {*}$command 2>@1] r]
set tail {}
while {[gets $pipe line] >= 0} {
    puts $log $line
    lappend tail $line
    set tail [lrange $tail end-19 end]
    if {[regexp {^Running \S+, stage (\S+)} $line -> stage]} {
        puts "step $stage"
        flush stdout
    }
}
close $log
if {[catch {close $pipe} message]} {
    puts [join $tail \n]
    stop "make stopped ($message), whole log in $log_path"
}
set wall [expr {([clock milliseconds] - $wall_start) / 1000.0}]
set cpu [expr {[child_cpu] - $cpu_start}]

# Read the figures of the final report
set reports [file join $work reports ihp-sg13g2 katsar_ctrl base]
set figures_path [file join $reports katsar_figures.txt]
if {[catch {open $figures_path r} handle]} {
    stop "no figures from the final report: $figures_path"
}
while {[gets $handle line] >= 0} {
    if {[llength $line] == 2 && [regexp {^-?\d+(\.\d*)?([eE][-+]?\d+)?$} [lindex $line 1]]} {
        dict set figure {*}$line
    }
}
close $handle
set names {reset_pins reset_pins_checked antenna_violations cells cell_area_um2 die_area_um2}
foreach corner $corners {
    foreach kind {setup_slack_ns hold_slack_ns recovery_slack_ns removal_slack_ns power_uw} {
        lappend names ${kind}_$corner
    }
}
foreach name $names {
    if {![info exists figure] || ![dict exists $figure $name]} {
        stop "figure $name missing or not a number in $figures_path"
    }
}

# Read the detailed router's violation count
set route_path [file join $work logs ihp-sg13g2 katsar_ctrl base 5_2_route.json]
if {[catch {open $route_path r} handle]} {
    stop "no metrics from the detailed router: $route_path"
}
set metrics [read $handle]
close $handle
if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)} $metrics -> drc]} {
    stop "no violation count in $route_path"
}

# Print each corner, then the worst of both
foreach corner $corners {
    foreach kind {setup_slack_ns hold_slack_ns recovery_slack_ns removal_slack_ns} {
        puts [format "%s at %s: %.3f" $kind $corner [dict get $figure ${kind}_$corner]]
    }
    puts [format "power at %s: %.2f uW" $corner [dict get $figure power_uw_$corner]]
}
if {[dict get $figure reset_pins] == 0 ||
    [dict get $figure reset_pins_checked] != [dict get $figure reset_pins]} {
    stop "recovery checks on [dict get $figure reset_pins_checked] of [dict get $figure reset_pins] reset pins"
}
puts "recovery and removal checks on all [dict get $figure reset_pins] reset pins"
puts "detailed route violations $drc, antenna violations [dict get $figure antenna_violations]"
puts "route_violations = [expr {$drc + [dict get $figure antenna_violations]}]"
foreach kind {setup_slack_ns hold_slack_ns recovery_slack_ns removal_slack_ns} {
    set worst [tcl::mathfunc::min {*}[lmap corner $corners {dict get $figure ${kind}_$corner}]]
    puts [format "%s = %.3f" $kind $worst]
}

# Print the power at the fast corner, the higher of the two, and the size
puts "power at the fast corner (1.32 V, -40 C), OpenSTA's default activity"
puts [format "power_uw = %.2f" [dict get $figure power_uw_fast]]
puts "cells = [dict get $figure cells]"
puts [format "cell_area_um2 = %.0f" [dict get $figure cell_area_um2]]
puts [format "die_area_um2 = %.0f" [dict get $figure die_area_um2]]
puts [format "flow_cpu_s = %.0f" $cpu]
puts [format "flow_wall_s = %.0f" $wall]
puts "flow finished"
