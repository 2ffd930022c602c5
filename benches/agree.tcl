#!/usr/bin/env tclsh
# Agree bench command

set root [pwd]
source [file join $root benches agree_figures.tcl]

proc fail {message} {
    puts "agree bench failed: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
set dir $::env(SIGNOFF_DIR)
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unknown"}]
set rtl [lsort [glob -directory [file join $root rtl] *.sv]]

# Compile the two bench loops and the model next to the run
proc compile {top image sources} {
    puts "compiling $top"
    flush stdout
    if {[catch {exec iverilog -g2012 -s $top -o [file join $::dir $image] {*}$sources 2>@1} message]} {
        fail "iverilog on $top: $message"
    }
}
compile agree_levels agree_levels.vvp [list [file join $root benches agree_levels.sv]]
compile agree_cosim agree_cosim.vvp [concat [list [file join $root benches agree_cosim.sv] \
                                                  [file join $root benches agree_loop.sv]] $rtl]
compile katsar_model katsar_model.vvp [concat [list [file join $root model katsar_model.sv]] $rtl]

source [file join $root benches deck.tcl]

# Run a deck, echo the lines that match, and return the whole log. The
# deck's own stop at the finished flag is reported as an interrupted run,
# sometimes with a leftover "Too many iterations" message, so a stop counts
# only before the deck's last line.
proc simulate {deck shown last} {
    set log [open [file rootname $deck].log w]
    set pipe [open "|stdbuf -oL ngspice -b $deck 2>@1" r]
    set text ""
    set complete 0
    set stopped 0
    set started [clock milliseconds]
    while {[gets $pipe line] >= 0} {
        puts $log $line
        append text $line "\n"
        if {[regexp $shown $line]} {
            puts $line
            flush stdout
        }
        if {[regexp $last $line]} { set complete 1 }
        if {!$complete && [regexp {Timestep too small|simulation\(s\) aborted} $line]} { set stopped 1 }
    }
    set status [catch {close $pipe}]
    close $log
    puts [format "%s took %.0f s" $deck [expr {([clock milliseconds] - $started) / 1000.0}]]
    if {$stopped} { fail "ngspice stopped in $deck, see [file rootname $deck].log" }
    if {!$complete} { fail "$deck ended before its last line, see [file rootname $deck].log" }
    if {$status} { puts "note: ngspice returned an error after the last line of $deck" }
    return $text
}

cd $dir

# Trim levels of this corner at the final-bit common mode
puts "measuring the trim levels at corner $corner"
deck::write [file join $root benches agree_levels.sp] [file join $dir agree_levels_run.sp]
set text [simulate agree_levels_run.sp {^(level |error)} {^level search used}]
if {![regexp {level search used \d+ decisions, 0 codes failed, 0 decisions unresolved} $text]} {
    fail "the level search failed, see agree_levels_run.log"
}
if {[catch {agree::model_table [agree::parse_levels $text]} table]} { fail $table }
agree::write_params agree_params.txt $table $corner

# Plants, each midway between two fine levels or beyond the range
if {[catch {agree::plants $table} plants]} { fail $plants }
set out [open agree_plants.txt w]
set k 0
foreach plant $plants {
    lassign $plant name target value in_range
    puts $out "$value $in_range"
    set total [expr {$value + [dict get $table offset]}]
    set expected [agree::search $table $total]
    puts [format "plant %d (%s): target %.2f mV, planted %.2f mV, expected %s at coarse %d fine %d after %d votes, closest vote %.3f mV" \
              $k $name $target $value [dict get $expected end] [dict get $expected coarse] \
              [dict get $expected fine] [dict get $expected votes] [dict get $expected margin]]
    incr k
}
close $out

# Transistors: each plant from reset, search, then the residual with check high
puts "running the search on transistors"
deck::write [file join $root benches agree.sp] [file join $dir agree_run.sp]
set text [simulate agree_run.sp {^(plant |error|agree loop)} {^agree loop used}]
if {[regexp -line {^error: .*$} $text message]} { fail "the agree loop reported $message" }
if {[catch {agree::parse_transistor $text [llength $plants]} transistor]} { fail $transistor }

# Model on the same plants, noise off
puts "running the model"
set model [dict create]
set k 0
foreach plant $plants {
    set value [lindex $plant 2]
    if {[catch {exec vvp -n katsar_model.vvp +params=agree_params.txt +plant_mv=$value +mode=cal \
                    +seed=1 +votes=5 2>@1} output]} {
        fail "model run on plant $k: $output"
    }
    if {[catch {agree::parse_model $output} result]} { fail "model on plant $k: $result" }
    dict set model $k $result
    incr k
}

# One line a plant, then the figures
set k 0
foreach plant $plants {
    set ours [dict get $transistor $k]
    set theirs [dict get $model $k]
    set residual [expr {[dict exists $ours residual] ? [format "%.4f mV" [dict get $ours residual]] : "none"}]
    puts [format "plant %d (%s, %.2f mV): transistors coarse %d fine %d done %d sat %d residual %s; model coarse %d fine %d done %d sat %d residual %.4f mV" \
              $k [lindex $plant 0] [lindex $plant 2] [dict get $ours coarse] [dict get $ours fine] \
              [dict get $ours cal_done] [dict get $ours cal_sat] $residual [dict get $theirs coarse_code] \
              [dict get $theirs fine_code] [dict get $theirs cal_done] [dict get $theirs cal_sat] \
              [dict get $theirs residual_mv]]
    incr k
}
if {[catch {agree::figures $plants $transistor $model} figures]} { fail $figures }
puts [format "residual_difference_mv = %.4f" [dict get $figures residual_difference_mv]]
puts [format "worst_residual_mv = %.4f" [dict get $figures worst_residual_mv]]
puts [format "cal_sat_errors = %d" [dict get $figures cal_sat_errors]]
