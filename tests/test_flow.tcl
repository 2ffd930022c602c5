# Flow script tests on a stand-in for ORFS

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build flow test_flow]
set failed 0

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc expect {name passed} {
    global failed
    if {$passed} {
        puts "pass: $name"
    } else {
        puts "FAIL: $name"
        set failed 1
    }
}

# Figures of a routed run, slow worse in setup and fast worse in hold
set good {
    reset_pins 68
    reset_pins_checked 68
    setup_slack_ns_slow 10.5
    hold_slack_ns_slow 0.26
    recovery_slack_ns_slow 302.6
    removal_slack_ns_slow 0.5
    power_uw_slow 7.5
    setup_slack_ns_fast 11.7
    hold_slack_ns_fast 0.11
    recovery_slack_ns_fast 302.5
    removal_slack_ns_fast 0.2
    power_uw_fast 10.9
    antenna_violations 1
    cells 547
    cell_area_um2 7388
    die_area_um2 28157
}

# Build a stand-in flow home whose make copies a case's reports into place
proc stand_in {name figures route_metrics make_status} {
    global scratch
    set home [file join $scratch $name home]
    set files [file join $scratch $name files]
    file delete -force [file join $scratch $name]
    set base ihp-sg13g2/katsar_ctrl/base
    if {$figures ne ""} {
        set text ""
        foreach {key value} $figures {
            append text "$key $value\n"
        }
        write_file [file join $files reports $base katsar_figures.txt] $text
    }
    if {$route_metrics ne ""} {
        write_file [file join $files logs $base 5_2_route.json] $route_metrics
    }
    file mkdir $files
    write_file [file join $home Makefile] [string map [list FILES $files STATUS $make_status] \
        "finish:\n\t@echo Running floorplan.tcl, stage 2_1_floorplan\n\tcp -r FILES/. \$(WORK_HOME)/\n\texit STATUS\n"]
    return $home
}

# Run the flow script against a stand-in and return its status and output
proc run_flow {name home} {
    global env root scratch
    set env(FLOW_HOME) $home
    set env(SIGNOFF_DIR) [file join $scratch $name work]
    set status [catch {exec tclsh [file join $root flow flow.tcl] 2>@1} output]
    unset env(FLOW_HOME) env(SIGNOFF_DIR)
    return [list $status $output]
}

set route {{"detailedroute__route__drc_errors__iter:0": 201, "detailedroute__route__drc_errors": 2}}

# Complete run: worst of both corners, violations of both kinds
puts "running a complete stand-in"
lassign [run_flow complete [stand_in complete $good $route 0]] status output
expect "complete run exits 0" [expr {$status == 0}]
expect "setup slack from the slow corner" [regexp -line {^setup_slack_ns = 10.500$} $output]
expect "hold slack from the fast corner" [regexp -line {^hold_slack_ns = 0.110$} $output]
expect "removal slack from the fast corner" [regexp -line {^removal_slack_ns = 0.200$} $output]
expect "router and antenna violations added" [regexp -line {^route_violations = 3$} $output]
expect "power at the fast corner" [regexp -line {^power_uw = 10.90$} $output]

# Same run with the corners swapped
puts "running a stand-in with the corners swapped"
set swapped [string map {_slow _corner_a _fast _slow} $good]
set swapped [string map {_corner_a _fast} $swapped]
lassign [run_flow swapped [stand_in swapped $swapped $route 0]] status output
expect "swapped run exits 0" [expr {$status == 0}]
expect "setup slack from the fast corner" [regexp -line {^setup_slack_ns = 10.500$} $output]
expect "hold slack from the slow corner" [regexp -line {^hold_slack_ns = 0.110$} $output]

# A failed step must stop the script
puts "running a stand-in whose make fails"
lassign [run_flow make_fails [stand_in make_fails $good $route 2]] status output
expect "failed make exits non-zero" [expr {$status != 0}]

# Missing and garbled reports must stop the script
puts "running stand-ins with missing or garbled reports"
lassign [run_flow no_figures [stand_in no_figures "" $route 0]] status output
expect "missing figures file exits non-zero" [expr {$status != 0}]
lassign [run_flow no_hold [stand_in no_hold [dict remove $good hold_slack_ns_fast] $route 0]] status output
expect "missing figure exits non-zero" [expr {$status != 0}]
lassign [run_flow garbled [stand_in garbled [dict replace $good setup_slack_ns_slow nan] $route 0]] status output
expect "garbled figure exits non-zero" [expr {$status != 0}]
lassign [run_flow no_route [stand_in no_route $good "" 0]] status output
expect "missing router metrics exit non-zero" [expr {$status != 0}]
lassign [run_flow no_count [stand_in no_count $good {{"detailedroute__route__wirelength": 5}} 0]] status output
expect "router metrics without a count exit non-zero" [expr {$status != 0}]

# A reset pin without a recovery check must stop the script
puts "running a stand-in with an unchecked reset pin"
lassign [run_flow unchecked [stand_in unchecked [dict replace $good reset_pins_checked 67] $route 0]] status output
expect "unchecked reset pin exits non-zero" [expr {$status != 0}]

exit $failed
