# Controller logic bench

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work

# Compile the controller and its testbench
set sources [lsort [glob -directory [file join $root rtl] *.sv]]
lappend sources [file join $root benches logic_tb.sv]
set image [file join $work logic_tb.vvp]
puts "compiling [llength $sources] files into $image"
flush stdout
if {[catch {exec iverilog -g2012 -s logic_tb -o $image {*}$sources 2>@1} message]} {
    puts $message
    puts "iverilog failed"
    exit 1
}

# Run it, passing every line through as it comes
set names {failures saturation_misses reset_unknowns}
foreach name $names {
    set found($name) 0
}
puts "running the testbench"
flush stdout
set pipe [open |[list vvp -n $image 2>@1] r]
while {[gets $pipe line] >= 0} {
    puts $line
    flush stdout
    if {[regexp {^(\w+) = (\d+)$} $line -> name value] && $name in $names} {
        incr found($name)
    }
}
if {[catch {close $pipe} message]} {
    puts $message
    puts "vvp failed"
    exit 1
}

# Every figure exactly once
set missing 0
foreach name $names {
    if {$found($name) != 1} {
        puts "figure $name printed $found($name) times"
        set missing 1
    }
}
if {$missing} {
    exit 1
}
puts "logic bench finished"
