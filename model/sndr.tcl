# SNDR of a coherently sampled tone

namespace eval sndr {}

# Read one number a line; blank lines are skipped, anything else stops the read
proc sndr::read_record {path} {
    if {![file readable $path]} {
        error "sndr: record $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set samples {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {![string is double -strict $line]} {
            error "sndr: line $number of $path is not a number: $line"
        }
        lappend samples $line
    }
    if {[llength $samples] == 0} {
        error "sndr: record $path is empty"
    }
    return $samples
}

# SNDR in dB of a tone of exactly bin cycles in the record. The tone's power is
# its DFT bin; the rest of the AC power (Parseval) is noise and distortion, so no
# window and no search over bins is needed. That holds only for coherent sampling.
proc sndr::measure {samples bin} {
    set count [llength $samples]
    if {$count < 8} {
        error "sndr: $count samples are too few"
    }
    if {![string is integer -strict $bin] || $bin < 1 || 2 * $bin >= $count} {
        error "sndr: bin $bin is not between 1 and [expr {$count / 2 - 1}]"
    }

    # mean and AC power
    set sum 0.0
    foreach value $samples { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $count}]
    set power 0.0
    foreach value $samples { set power [expr {$power + ($value - $mean) ** 2}] }
    set power [expr {$power / $count}]

    # power of the tone's bin, counted for both signs of frequency
    set pi [expr {acos(-1.0)}]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach value $samples {
        set phase [expr {2.0 * $pi * (($bin * $index) % $count) / $count}]
        set real [expr {$real + $value * cos($phase)}]
        set imaginary [expr {$imaginary + $value * sin($phase)}]
        incr index
    }
    set tone [expr {2.0 * ($real ** 2 + $imaginary ** 2) / double($count) ** 2}]

    set rest [expr {$power - $tone}]
    if {$tone <= 0.0} {
        error "sndr: no power in bin $bin"
    }
    if {$rest <= 1e-15 * $tone} {
        error "sndr: no noise or distortion left beside the tone, so the record cannot be a converter's"
    }
    return [expr {10.0 * log10($tone / $rest)}]
}
