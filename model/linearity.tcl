# DNL and INL from a sine histogram

namespace eval linearity {}

# Transition levels from the cumulative histogram of an overdriven sine, in
# units of its amplitude about its own centre. Every code must be hit, and
# both end codes must hold the clipped samples.
proc linearity::transitions {codes bits} {
    set size [expr {1 << $bits}]
    set count [llength $codes]
    if {$count < 4 * $size} {
        error "linearity: $count samples are too few for $size codes"
    }
    for {set k 0} {$k < $size} {incr k} { set hits($k) 0 }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code >= $size} {
            error "linearity: $code is not a $bits-bit code"
        }
        incr hits($code)
    }
    for {set k 0} {$k < $size} {incr k} {
        if {$hits($k) == 0} {
            error "linearity: code $k is never hit"
        }
    }

    set pi [expr {acos(-1.0)}]
    set below 0
    set levels {}
    for {set k 0} {$k < $size - 1} {incr k} {
        incr below $hits($k)
        lappend levels [expr {-cos($pi * double($below) / $count)}]
    }
    return $levels
}

# DNL of codes 1 to 2^bits - 2 and endpoint INL of every transition, in LSB;
# returns a dict with the lists and their extremes
proc linearity::measure {codes bits} {
    set levels [linearity::transitions $codes $bits]
    set last [expr {[llength $levels] - 1}]
    set lsb [expr {([lindex $levels end] - [lindex $levels 0]) / $last}]
    if {$lsb <= 0} {
        error "linearity: the transitions do not rise"
    }
    set dnl {}
    for {set k 1} {$k <= $last} {incr k} {
        lappend dnl [expr {([lindex $levels $k] - [lindex $levels [expr {$k - 1}]]) / $lsb - 1.0}]
    }
    set inl {}
    for {set k 0} {$k <= $last} {incr k} {
        lappend inl [expr {([lindex $levels $k] - [lindex $levels 0]) / $lsb - $k}]
    }
    set sorted_dnl [lsort -real $dnl]
    set sorted_inl [lsort -real $inl]
    return [dict create dnl $dnl inl $inl \
        dnl_min [lindex $sorted_dnl 0] dnl_max [lindex $sorted_dnl end] \
        inl_min [lindex $sorted_inl 0] inl_max [lindex $sorted_inl end]]
}

# Run as a script: a long model record from a parameter file, figures into a folder
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts "usage: tclsh model/linearity.tcl PARAMS OUTPUT_FOLDER"
        exit 2
    }
    lassign $argv params folder
    set root [file normalize [file join [file dirname [info script]] ..]]
    file mkdir $folder
    set folder [file normalize $folder]
    set params [file normalize $params]
    if {![file readable $params]} {
        puts "linearity: no parameter file $params"
        exit 1
    }

    # compile the model
    set image [file join $folder katsar_model.vvp]
    set sources [list [file join $root model katsar_model.sv]]
    foreach name {katsar_ctrl katsar_sar katsar_search katsar_sequencer katsar_sync} {
        lappend sources [file join $root rtl $name.sv]
    }
    puts "compiling the model"
    flush stdout
    if {[catch {exec iverilog -g2012 -s katsar_model -o $image {*}$sources 2>@1} message]} {
        puts $message
        exit 1
    }

    # A tone 1 % over full scale, 12345 cycles in 2^17 samples, noise on
    set samples 131072
    set bin 12345
    set record [file join $folder linearity_codes.txt]
    puts "converting $samples samples of a tone of $bin cycles with $params"
    flush stdout
    if {[catch {exec vvp -n $image +params=$params +mode=tone +seed=1 +votes=5 +bin=$bin \
            +samples=$samples +amplitude=1.01 +record=$record 2>@1} message]} {
        puts $message
        exit 1
    }
    set codes {}
    set handle [open $record]
    foreach line [split [read $handle] "\n"] {
        if {[string trim $line] ne ""} { lappend codes [string trim $line] }
    }
    close $handle

    if {[catch {linearity::measure $codes 10} result]} {
        puts $result
        exit 1
    }
    set out [open [file join $folder linearity.txt] w]
    foreach name {dnl_min dnl_max inl_min inl_max} {
        set line [format "%s_lsb = %.3f" $name [dict get $result $name]]
        puts $line
        puts $out $line
    }
    puts $out "# code, DNL, INL (LSB), from $samples samples with $params"
    set index 1
    foreach dnl [dict get $result dnl] {
        puts $out [format "%d %.4f %.4f" $index $dnl [lindex [dict get $result inl] $index]]
        incr index
    }
    close $out
    puts "figures written to [file join $folder linearity.txt]"
}
