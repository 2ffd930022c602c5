# Agree bench script tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches agree_figures.tcl]
set scratch [file join $root build tests agree]
file delete -force $scratch
file mkdir $scratch
set failed 0

proc expect {name passed} {
    global failed
    if {$passed} {
        puts "pass: $name"
    } else {
        puts "FAIL: $name"
        set failed 1
    }
}

proc near {value wanted {tolerance 1e-6}} {
    return [expr {abs($value - $wanted) <= $tolerance}]
}

# Level lines of a table with a comparator offset of -0.3 mV, fine steps of
# 0.8 mV at coarse zero and coarse steps of 7 mV
proc level_text {{skip ""}} {
    set text "level search started\n"
    foreach code {0 1 2 3 4 5 6 7 -1 -2 -3 -4 -5 -6 -7} {
        if {"fine $code" ne $skip} {
            append text [format "level coarse 0 fine %d trip %.4f mV after 4 decisions\n" $code [expr {0.3 + 0.8 * $code}]]
        }
    }
    foreach code {1 2 3 4 5 6 7 -1 -2 -3 -4 -5 -6 -7} {
        if {"coarse $code" ne $skip} {
            append text [format "level coarse %d fine 0 trip %.4f mV after 4 decisions\n" $code [expr {0.3 + 7.0 * $code}]]
        }
    }
    return $text
}

# Table and parameter file: signs of the offset and of the levels
puts "checking the table and the parameter file"
set table [agree::model_table [agree::parse_levels [level_text]]]
expect "own offset is minus the trip point at code zero" [near [dict get $table offset] -0.3]
expect "coarse +3 cancels a positive offset" [near [dict get $table "coarse 3"] -21.0]
expect "fine -2 cancels a negative offset" [near [dict get $table "fine -2"] 1.6]
set params [file join $scratch params.txt]
agree::write_params $params $table tt
set handle [open $params]
set lines [split [read $handle] "\n"]
close $handle
expect "offset line" [expr {"offset 0 -0.3000" in $lines}]
expect "coarse line" [expr {"coarse 7 0 -49.0000" in $lines}]
expect "fine line" [expr {"fine -7 0 5.6000" in $lines}]
expect "noise off" [expr {"noise_mv 0" in $lines && "ktc_uv 0" in $lines}]

# Search on the table, by totals worked by hand
puts "checking the search on known totals"
proc ends {table total end coarse fine residual} {
    set result [agree::search $table $total]
    return [expr {[dict get $result end] eq $end && [dict get $result coarse] == $coarse
                  && [dict get $result fine] == $fine && [near [dict get $result residual] $residual]}]
}
expect "+0.5 mV ends at code zero" [ends $table 0.5 done 0 0 0.5]
expect "-0.5 mV ends at code zero" [ends $table -0.5 done 0 0 -0.5]
expect "-1.0 mV ends at fine -1" [ends $table -1.0 done 0 -1 -0.2]
expect "+14.5 mV ends at coarse 2" [ends $table 14.5 done 2 0 0.5]
expect "+14.5 mV takes 11 votes" [expr {[dict get [agree::search $table 14.5] votes] == 11}]
expect "+60 mV takes 9 votes" [expr {[dict get [agree::search $table 60.0] votes] == 9}]
expect "+54.9 mV saturates past coarse 7 fine 7" [ends $table 54.9 sat 7 7 0.3]
expect "+54.5 mV ends at coarse 7 fine 6" [ends $table 54.5 done 7 6 0.7]
expect "+55.0 mV saturates at coarse 7" [ends $table 55.0 sat 7 7 0.4]
expect "-60.0 mV saturates" [ends $table -60.0 sat -7 -7 -5.4]

# A fine span shorter than a coarse step leaves a gap, and the sweep saturates
set gap [agree::model_table [agree::parse_levels [string map {"trip 7.3000" "trip 20.3000"} [level_text]]]]
expect "+10.5 mV in a gap saturates at fine -7" [ends $gap 10.5 sat 1 -7 -3.9]

# Plants: midway between levels, own offset taken off, beyond the range by 1.2
puts "checking the plants"
set plants [agree::plants $table]
expect "seven plants" [expr {[llength $plants] == 7}]
foreach plant $plants {
    lassign $plant name target value in_range
    set result [agree::search $table [expr {$value + [dict get $table offset]}]]
    if {$in_range} {
        expect "$name ends with cal_done half a fine step from its level" \
            [expr {[dict get $result end] eq "done" && [near [expr {abs([dict get $result residual])}] 0.4 0.006]}]
    } else {
        expect "$name saturates" [expr {[dict get $result end] eq "sat"}]
    }
}
expect "plant near zero" [expr {abs([lindex $plants 0 2] + 0.3) <= 0.5}]
expect "plant at 2c + f/2" [near [lindex $plants 1 2] [expr {14.0 + 0.4 + 0.3}] 0.006]
expect "plant near +40 mV" [expr {abs([lindex $plants 3 2] + -0.3 - 40.0) <= 0.5}]
expect "plant near -40 mV" [expr {abs([lindex $plants 4 2] - 0.3 + 40.0) <= 0.5}]
expect "plant beyond the positive range" [near [lindex $plants 5 2] [expr {1.2 * 54.6 + 0.3}] 0.006]
expect "plant beyond the negative range" [near [lindex $plants 6 2] [expr {-1.2 * 54.6 + 0.3}] 0.006]
expect "range flags" [expr {[lmap plant $plants {lindex $plant 3}] eq {1 1 1 1 1 0 0}}]

# Figures: the worst of unequal values, in both orders
puts "checking the figures"
set three {{a 0 0.5 1} {b 0 -0.4 1} {c 0 60 0}}
proc ours {residuals flags} {
    set results [dict create]
    set k 0
    foreach residual $residuals flag $flags {
        lassign $flag done sat
        dict set results $k [dict create cal_done $done cal_sat $sat coarse 0 fine 0]
        if {$residual ne ""} { dict set results $k residual $residual }
        incr k
    }
    return $results
}
proc theirs {residuals flags} {
    set results [dict create]
    set k 0
    foreach residual $residuals flag $flags {
        lassign $flag done sat
        dict set results $k [dict create cal_done $done cal_sat $sat residual_mv $residual]
        incr k
    }
    return $results
}
set good {{1 0} {1 0} {0 1}}
set figures [agree::figures $three [ours {0.31 -0.92 ""} $good] [theirs {0.45 -0.40 8.0} $good]]
expect "difference, worst late" [near [dict get $figures residual_difference_mv] 0.52]
expect "worst residual, worst late" [near [dict get $figures worst_residual_mv] 0.92]
expect "no flag errors" [expr {[dict get $figures cal_sat_errors] == 0}]
set figures [agree::figures $three [ours {-0.92 0.31 ""} $good] [theirs {-0.40 0.45 8.0} $good]]
expect "difference, worst early" [near [dict get $figures residual_difference_mv] 0.52]
expect "worst residual, worst early" [near [dict get $figures worst_residual_mv] 0.92]

# A plant beyond the range that ends with cal_done in the model, and one inside
# that saturates on transistors, each count once; neither takes part in the difference
set figures [agree::figures $three [ours {0.31 -0.92 ""} {{1 0} {0 1} {0 1}}] [theirs {0.45 -0.40 8.0} {{1 0} {0 1} {1 0}}]]
expect "two flag errors" [expr {[dict get $figures cal_sat_errors] == 2}]
expect "difference over plants done on both" [near [dict get $figures residual_difference_mv] 0.14]

# Missing or garbled input must fail
puts "checking missing and garbled input"
expect "missing level fails" [catch {agree::parse_levels [level_text "coarse -4"]}]
expect "garbled level fails" [catch {agree::parse_levels "[level_text]level coarse 2 fine 0 trip nan mV\n"}]
expect "level twice fails" [catch {agree::parse_levels "[level_text]level coarse 2 fine 0 trip 14.3 mV\n"}]
set model "cal_done = 1\ncal_sat = 0\ndone_clocks = 63\ncoarse_code = 2\nfine_code = 0\nresidual_mv = 0.4000\n"
expect "complete model output reads" [expr {![catch {agree::parse_model $model}]}]
expect "model without residual fails" [catch {agree::parse_model [string map {"residual_mv = 0.4000\n" ""} $model]}]
expect "model residual nan fails" [catch {agree::parse_model [string map {0.4000 nan} $model]}]
set loop "plant 0: planted 0.5000 mV, done_clocks 64, cal_done 1, cal_sat 0, coarse 0, fine 0\nplant 0: residual 0.3100 mV\n"
expect "loop output reads" [expr {![catch {agree::parse_transistor $loop 1}]}]
expect "missing plant fails" [catch {agree::parse_transistor $loop 2}]
expect "garbled plant line fails" [catch {agree::parse_transistor "[string map {"cal_sat 0" "cal_sat x"} $loop]" 1}]
expect "plant inside the range without a residual fails" \
    [catch {agree::figures $three [ours {0.31 "" ""} $good] [theirs {0.45 -0.40 8.0} $good]}]
expect "no plant done on both fails" \
    [catch {agree::figures $three [ours {0.31 -0.92 ""} {{0 1} {0 1} {0 1}}] [theirs {0.45 -0.40 8.0} $good]}]

# Bench loop against a behavioural comparator and controller
puts "compiling the agree loop tests"
set image [file join $scratch agree_loop.vvp]
if {[catch {exec iverilog -g2012 -s agree_loop_tb -o $image [file join $root tests agree_loop_tb.sv] \
        [file join $root benches agree_loop.sv] 2>@1} message]} {
    puts $message
    expect "agree loop compiles" 0
    exit 1
}
set scenarios {
    0 "residuals of both signs and a saturated plant" "0.37 1\n-0.81 1\n64.26 0\n"
    1 "residual outside the first window" "14.10 1\n"
    2 "garbled plant file" "14.10 yes\n"
    3 "missing plant file" ""
    4 "search that never ends" "0.50 1\n"
}
foreach {scenario name plants} $scenarios {
    set folder [file join $scratch loop$scenario]
    file mkdir $folder
    if {$plants ne ""} {
        set handle [open [file join $folder agree_plants.txt] w]
        puts -nonewline $handle [subst -nocommands -novariables $plants]
        close $handle
    }
    set status [catch {exec sh -c "cd '$folder' && vvp -n '$image' +scenario=$scenario" 2>@1} output]
    foreach line [split $output "\n"] {
        if {[string match "FAIL*" $line]} { puts "  $line" }
    }
    expect "agree loop, $name" [expr {$status == 0 && [regexp "scenario $scenario: 0 failures" $output]}]
}

# The command bench stops before any simulation when the model does not compile
puts "running the bench with a model that does not compile"
set tree [file join $scratch tree]
file mkdir $tree [file join $tree model] [file join $tree run]
file copy [file join $root rtl] [file join $root benches] $tree
set handle [open [file join $tree model katsar_model.sv] w]
puts $handle "module katsar_model;\n  initial begin\nendmodule"
close $handle
set env(SIGNOFF_DIR) [file join $tree run]
set env(SIGNOFF_HEADER) [file join $tree run header.spice]
set env(SIGNOFF_NETLIST) [file join $tree run cells.spice]
set status [catch {exec sh -c "cd '$tree' && tclsh benches/agree.tcl" 2>@1} output]
expect "broken model exits non-zero" [expr {$status != 0 && [string match "*agree bench failed*" $output]}]
expect "no ngspice run started" [expr {![file exists [file join $tree run agree_levels_run.log]]}]

exit $failed
