#!/usr/bin/env tclsh
# Trim bench command

proc fail {message} {
    puts "trim bench failed: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
set dir $::env(SIGNOFF_DIR)
set root [pwd]
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unknown"}]

# compile the search loop next to the run
puts "compiling benches/trim_search.sv"
if {[catch {exec iverilog -g2012 -o [file join $dir trim_search.vvp] \
        [file join $root benches trim_search.sv]} message]} {
    fail "iverilog: $message"
}

# put the corner header and the cells under the deck's title line, and have
# the search read trim_known.txt, the trip points of earlier attempts
set in [open [file join $root benches trim.sp]]
set lines [split [read $in] "\n"]
close $in
set body [join [lrange $lines 1 end] "\n"]
set marker {sim_args=["trim_search.vvp"]}
if {[string first $marker $body] < 0} { fail "benches/trim.sp has no $marker" }
set body [string map [list $marker {sim_args=["trim_search.vvp" "+known"]}] $body]
set out [open [file join $dir trim_run.sp] w]
puts $out [lindex $lines 0]
puts $out ".include $::env(SIGNOFF_HEADER)"
puts $out ".include $::env(SIGNOFF_NETLIST)"
puts $out $body
close $out

cd $dir
close [open trim_known.txt w]
set known 0
set log [open trim_run.log w]

# Rerun from the measured codes when ngspice stops with 'timestep too small'.
# This happens now and then at a regenerating decision, and a rerun reaches
# the same decision at another time step and passes it.
for {set attempt 1} {$attempt <= 4} {incr attempt} {
    puts "running the search at corner $corner, attempt $attempt, $known trip points known"
    flush stdout
    set pipe [open "|stdbuf -oL ngspice -b trim_run.sp 2>@1" r]
    set figures 0
    set stopped 0
    set found {}
    while {[gets $pipe line] >= 0} {
        puts $log $line
        if {[regexp {^table cm (\d+) mV coarse (-?\d+) fine (-?\d+) trip (-?[0-9.]+) mV} \
                $line -> cm coarse fine trip]} {
            lappend found "[expr {$cm / 250}] $coarse $fine $trip"
        }
        if {[regexp {^(table |error|trim search|loaded |[a-z_0-9]+ = )} $line]} {
            puts $line
            flush stdout
        }
        if {[regexp {^overlap_min_steps = } $line]} { set figures 1 }
        if {[regexp {Timestep too small|simulation\(s\) aborted|Too many iterations} $line]} {
            if {$figures} {
                puts "note: ngspice reported an error after the last figure, see trim_run.log"
            } else {
                set stopped 1
            }
        }
    }
    set status [catch {close $pipe}]

    if {$figures} break
    if {!$stopped} { fail "no figures printed and no stop reported, see trim_run.log" }
    puts "note: attempt $attempt stopped early, see trim_run.log"
    if {[llength $found] == 0} { fail "ngspice stopped before any new trip point, see trim_run.log" }
    set handle [open trim_known.txt a]
    foreach entry $found { puts $handle $entry }
    close $handle
    incr known [llength $found]
}
close $log

if {!$figures} { fail "ngspice stopped in every attempt, see trim_run.log" }
if {$status} { puts "note: ngspice returned an error after the last figure, see trim_run.log" }
