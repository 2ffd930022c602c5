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

# put the corner header and the cells under the deck's title line
source [file join $root benches deck.tcl]
deck::write [file join $root benches trim.sp] [file join $dir trim_run.sp]

# run the search, keeping its whole output in the log
cd $dir
puts "running the search at corner $corner"
flush stdout
set log [open trim_run.log w]
set pipe [open "|stdbuf -oL ngspice -b trim_run.sp 2>@1" r]
set figures 0
set stopped 0
while {[gets $pipe line] >= 0} {
    puts $log $line
    if {[regexp {^(table |error|trim search|fine span|[a-z_0-9]+ = )} $line]} {
        puts $line
        flush stdout
    }
    if {[regexp {^overlap_min_steps = } $line]} { set figures 1 }

    # The deck's own stop at the finished flag is reported as an interrupted
    # run, sometimes with a leftover "Too many iterations" message.
    if {!$figures && [regexp {Timestep too small|simulation\(s\) aborted} $line]} {
        set stopped 1
    }
}
set status [catch {close $pipe}]
close $log

if {$stopped} { fail "ngspice stopped before the last figure, see trim_run.log" }
if {!$figures} { fail "no figures printed, see trim_run.log" }
if {$status} { puts "note: ngspice returned an error after the last figure, see trim_run.log" }
