#!/usr/bin/env tclsh
# Crossed-corner runs

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config benches/crossed.toml
set out [file join build crossed]
file mkdir $out

# corners that benches/crossed.toml adds, and each block's shortest bench
set handle [open $config]
set corners [regexp -all -inline -line {^\[\[corner\]\]\s*\nname = "([^"]+)"} [read $handle]]
close $handle
set corners [lmap {match name} $corners {set name}]
if {[llength $corners] == 0} { puts "crossed: no corner in $config"; exit 1 }
set benches {comp dac bootstrap gate}
if {[info exists ::env(CROSSED_BENCHES)]} { set benches $::env(CROSSED_BENCHES) }

set summary [open [file join $out summary.txt] w]
set failures 0

# run each bench at each corner, one at a time
foreach bench $benches {
    foreach corner $corners {
        puts "crossed: $bench at $corner"
        flush stdout
        set log [file join $out $bench.$corner.log]
        set status [catch {exec signoff sim $config $bench --corner $corner \
                --out [file join $out $bench.$corner] > $log 2>@1}]
        set handle [open $log]
        set text [read $handle]
        close $handle

        # keep the row lines, and count the misses and the runs that gave none;
        # signoff sim also exits non-zero when a row is missed
        set rows [lsearch -all -inline -regexp [split $text \n] {^row }]
        if {[llength $rows] == 0} {
            puts $summary "$bench $corner: run failed (exit $status), see $log"
            incr failures
        }
        foreach row $rows {
            puts $summary "$bench $corner: $row"
            if {![string match "*, met*" $row]} { incr failures }
        }
        flush $summary
    }
}
close $summary

puts "crossed: summary in [file join $out summary.txt]"
puts "crossed: $failures rows missed or runs failed"
exit [expr {$failures > 0}]
