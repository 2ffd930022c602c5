# Project tests

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests]
file mkdir $work
set failed 0

# Report one result
proc result {name ok detail} {
    global failed
    if {$ok} {
        puts "PASS $name"
    } else {
        puts "FAIL $name: $detail"
        incr failed
    }
    flush stdout
}

# Build the bench loops with their known-answer testbench
set image [file join $work loops.vvp]
puts "compiling the bench loop tests"
if {[catch {exec iverilog -g2012 -s loops_tb -o $image \
        [file join $root tests loops_tb.sv] \
        [file join $root benches cal_loop.sv] \
        [file join $root benches dc_loop.sv] 2>@1} message]} {
    puts $message
    result "loops compile" 0 "iverilog failed"
    exit 1
}

# Run each scenario: two cal offsets, cal with no votes, two error orders, dc with no codes
set scenarios {
    0 "cal loop, positive raw offset"
    1 "cal loop, negative raw offset"
    2 "cal loop, no check votes"
    3 "dc loop, worst error early"
    4 "dc loop, worst error late"
    5 "dc loop, no codes"
}
foreach {scenario name} $scenarios {
    set status [catch {exec vvp -n $image +scenario=$scenario 2>@1} output]
    set ok [expr {$status == 0 && [regexp "scenario $scenario: 0 failures" $output]
                  && ![regexp {FAIL} $output]}]
    result $name $ok [join [lsearch -all -inline [split $output \n] FAIL*] "; "]
}

# Build the offset bench loop with its known-answer testbench
set image [file join $work offset_loop.vvp]
puts "compiling the offset loop tests"
if {[catch {exec iverilog -g2012 -s offset_loop_tb -o $image \
        [file join $root tests offset_loop_tb.sv] \
        [file join $root benches offset_loop.sv] 2>@1} message]} {
    puts $message
    result "offset loop compile" 0 "iverilog failed"
    exit 1
}

# Run each scenario: two sets of planted offsets, no cal_done, cal_sat
set scenarios {
    0 "offset loop, shifts of both signs"
    1 "offset loop, large raw offset"
    2 "offset loop, search never finishes"
    3 "offset loop, search saturates"
}
foreach {scenario name} $scenarios {
    set status [catch {exec vvp -n $image +scenario=$scenario 2>@1} output]
    set ok [expr {$status == 0 && [regexp "scenario $scenario: 0 failures" $output]
                  && ![regexp {FAIL} $output]}]
    set printed [regexp {offset_shift_(250|500)_mv = } $output]
    if {$scenario >= 2} {
        set ok [expr {$ok && !$printed}]
    } else {
        set ok [expr {$ok && $printed}]
    }
    result $name $ok [join [lsearch -all -inline [split $output \n] FAIL*] "; "]
}

# Logic bench script: clean tree, broken compile and missing figure
puts "running the logic bench script tests"
set status [catch {exec tclsh [file join $root tests test_logic.tcl] 2>@1} output]
puts $output
result "logic bench script" [expr {$status == 0}] "see the output above"

# Flow script against a stand-in flow: worst picks, missing and garbled reports
puts "running the flow script tests"
set status [catch {exec tclsh [file join $root tests test_flow.tcl] 2>@1} output]
puts $output
result "flow script" [expr {$status == 0}] "see the output above"

# SNDR measurement: known tones and records that must fail
puts "running the SNDR measurement tests"
set status [catch {exec tclsh [file join $root tests test_sndr.tcl] 2>@1} output]
puts $output
result "SNDR measurement" [expr {$status == 0}] "see the output above"

# Real-number model: known calibrations, SNDR figures and parameter files that must fail
puts "running the model tests"
set status [catch {exec tclsh [file join $root tests test_model.tcl] 2>@1} output]
puts $output
result "real-number model" [expr {$status == 0}] "see the output above"

# Sine-histogram DNL and INL of long model records
puts "running the linearity measurement tests"
set status [catch {exec tclsh [file join $root tests test_linearity.tcl] 2>@1} output]
puts $output
result "linearity measurement" [expr {$status == 0}] "see the output above"

# Agree bench: tables, plants, figures and its bench loop
puts "running the agree bench tests"
set status [catch {exec tclsh [file join $root tests test_agree.tcl] 2>@1} output]
puts $output
result "agree bench" [expr {$status == 0}] "see the output above"

if {$failed} {
    puts "$failed test(s) failed"
    exit 1
}
puts "all tests passed"
