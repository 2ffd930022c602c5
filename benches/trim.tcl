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

# Put the corner header and the cells under the deck's title line. A resumed
# deck has the search read trim_known.txt, the trip points found before.
set in [open [file join $root benches trim.sp]]
set lines [split [read $in] "\n"]
close $in
set body [join [lrange $lines 1 end] "\n"]
set marker {sim_args=["trim_search.vvp"]}
if {[string first $marker $body] < 0} { fail "benches/trim.sp has no $marker" }
foreach {deck args} [list trim_run.sp $marker trim_resume.sp {sim_args=["trim_search.vvp" "+known"]}] {
    set out [open [file join $dir $deck] w]
    puts $out [lindex $lines 0]
    puts $out ".include $::env(SIGNOFF_HEADER)"
    puts $out ".include $::env(SIGNOFF_NETLIST)"
    puts $out [string map [list $marker $args] $body]
    close $out
}

cd $dir
close [open trim_known.txt w]
set log [open trim_run.log w]
set figures 0
set known 0

# Resume from the trip points found when ngspice stops with "timestep too
# small". The stop still comes now and then in a decision close to its trip
# point (see the design notes); a resumed run reaches that decision at another
# time step and passes it. Every attempt is counted in the log.
for {set attempt 1} {$attempt <= 3 && !$figures} {incr attempt} {
    set deck [expr {$attempt == 1 ? "trim_run.sp" : "trim_resume.sp"}]
    puts "running the search at corner $corner, attempt $attempt, $known trip points known"
    flush stdout
    set pipe [open "|stdbuf -oL ngspice -b $deck 2>@1" r]
    set stopped 0
    set found {}
    while {[gets $pipe line] >= 0} {
        puts $log $line
        if {[regexp {^table coarse (-?\d+) fine (-?\d+) trip (-?[0-9.]+) mV} $line -> coarse fine trip]} {
            lappend found "$coarse $fine $trip"
        }
        if {[regexp {^(table |error|trim search|fine span|loaded |[a-z_0-9]+ = )} $line]} {
            puts $line
            flush stdout
        }
        if {[regexp {^overlap_min_steps = } $line]} { set figures 1 }

        # A stop after the last figure is the deck's own stop at the finished
        # flag, which ngspice reports as an unconverged analysis.
        if {!$figures && [regexp {Timestep too small|simulation\(s\) aborted|Too many iterations} $line]} {
            set stopped 1
        }
    }
    set status [catch {close $pipe}]
    if {$figures} break
    if {!$stopped} { fail "no figures printed and no stop reported, see trim_run.log" }
    if {[llength $found] == 0} { fail "ngspice stopped before any new trip point, see trim_run.log" }
    puts "note: attempt $attempt stopped with 'timestep too small', see trim_run.log"
    set handle [open trim_known.txt a]
    foreach entry $found { puts $handle $entry }
    close $handle
    incr known [llength $found]
}
close $log

if {!$figures} { fail "ngspice stopped in every attempt, see trim_run.log" }
if {$status} { puts "note: ngspice returned an error after the last figure, see trim_run.log" }
