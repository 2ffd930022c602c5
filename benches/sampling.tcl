#!/usr/bin/env tclsh
# Sampling bench command

proc fail {message} {
    puts "sampling bench failed: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
set dir $::env(SIGNOFF_DIR)
set root [pwd]
source [file join $root model sndr.tcl]

# put the corner header and the cells under the deck's title line
source [file join $root benches deck.tcl]
deck::write [file join $root benches sampling.sp] [file join $dir sampling_run.sp]

# run the deck, keeping the held samples
cd $dir
puts "running the sampling deck"
flush stdout
if {[catch {exec ngspice -b sampling_run.sp > sampling_run.log 2>@1} message]} {
    fail "ngspice: $message, see sampling_run.log"
}
set handle [open sampling_run.log]
set held {}
set index 0
while {[gets $handle line] >= 0} {
    if {[regexp {^error} $line]} { close $handle; fail $line }
    if {[regexp {^held (\d+) (\S+)$} $line -> number value]} {
        if {$number != $index} { close $handle; fail "sample $index is missing" }
        lappend held $value
        incr index
    }
}
close $handle
if {[llength $held] != 64} { fail "[llength $held] held samples of 64" }

# SNDR of the held differential samples
set handle [open held.txt w]
puts $handle [join $held "\n"]
close $handle
if {[catch {sndr::measure [sndr::read_record held.txt] 31} sndr_db]} { fail $sndr_db }
puts "sndr_db = [format %.2f $sndr_db]"
