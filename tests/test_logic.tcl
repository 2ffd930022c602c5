# Logic bench script tests

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build logic test_logic]
unset -nocomplain env(SIGNOFF_DIR)
set failed 0

# Copy the RTL and benches into a fresh tree
proc fresh_copy {name} {
    global root scratch
    set tree [file join $scratch $name]
    file delete -force $tree
    file mkdir $tree
    file copy [file join $root rtl] [file join $root benches] $tree
    return $tree
}

# Run the bench script of a tree and return its exit status and output
proc run_bench {tree} {
    set status [catch {exec tclsh [file join $tree benches logic.tcl] 2>@1} output]
    return [list $status $output]
}

proc replace_in {path old new} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set count [regsub -all -- $old $text $new text]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $count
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

# Clean tree passes with all three figures
puts "running the clean tree"
set tree [fresh_copy clean]
lassign [run_bench $tree] status output
expect "clean tree exits 0" [expr {$status == 0}]
expect "clean tree has no failed case" [expr {[regexp -line {^failures = 0$} $output]}]

# Broken RTL must stop the script
puts "running a tree whose RTL does not compile"
set tree [fresh_copy broken]
replace_in [file join $tree rtl katsar_sar.sv] {endmodule} {endmodul}
lassign [run_bench $tree] status output
expect "compile error exits non-zero" [expr {$status != 0}]

# A missing figure must stop the script
puts "running a tree whose testbench drops a figure"
set tree [fresh_copy missing]
set count [replace_in [file join $tree benches logic_tb.sv] {"reset_unknowns = %0d"} {"reset unknowns: %0d"}]
expect "figure line found to remove" [expr {$count == 1}]
lassign [run_bench $tree] status output
expect "missing figure exits non-zero" [expr {$status != 0}]

exit $failed
