# SNDR measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model sndr.tcl]
set work [file join $root build tests]
file mkdir $work
set failed 0
set pi [expr {acos(-1.0)}]

proc expect {name passed {detail ""}} {
    global failed
    if {$passed} {
        puts "pass: $name"
    } else {
        puts "FAIL: $name $detail"
        set failed 1
    }
}

proc expect_error {name script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        expect $name [regexp -- $pattern $message] "(message: $message)"
    } else {
        expect $name 0 "(no error)"
    }
}

# Build a record: a tone, one folded harmonic and a multitone of known power on every other bin
proc record {count bin amplitude harmonic_bin harmonic noise_power offset} {
    global pi
    set others {}
    for {set k 1} {$k <= $count / 2} {incr k} {
        if {$k != $bin && $k != $harmonic_bin} { lappend others $k }
    }

    # equal power a bin, phases from a fixed linear congruential sequence
    set each [expr {sqrt(2.0 * $noise_power / [llength $others])}]
    set state 12345
    set phases {}
    foreach k $others {
        set state [expr {(1103515245 * $state + 12345) % 2147483648}]
        lappend phases [expr {2.0 * $pi * $state / 2147483648.0}]
    }

    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {$offset + $amplitude * sin(2.0 * $pi * $bin * $n / $count)
                         + $harmonic * cos(2.0 * $pi * $harmonic_bin * $n / $count)}]
        foreach k $others phase $phases {
            # the Nyquist bin holds its full amplitude squared, not half
            set scale [expr {2 * $k == $count ? sqrt(0.5) : 1.0}]
            set value [expr {$value + $scale * $each * cos(2.0 * $pi * $k * $n / $count + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

# Known tone, harmonic and noise
puts "measuring a tone with one harmonic and known noise"
set count 256
set bin 127
set harmonic_bin [expr {(3 * $bin) % $count}]
set harmonic_bin [expr {$harmonic_bin > $count / 2 ? $count - $harmonic_bin : $harmonic_bin}]
set amplitude 0.8
set harmonic 0.004
set noise_power 1e-6
set samples [record $count $bin $amplitude $harmonic_bin $harmonic $noise_power 0.0]
set expected [expr {10.0 * log10(($amplitude ** 2 / 2) / ($harmonic ** 2 / 2 + $noise_power))}]
set measured [sndr::measure $samples $bin]
expect "known SNDR [format %.3f $expected] dB" [expr {abs($measured - $expected) < 0.1}] \
    "(measured [format %.3f $measured])"

# Same record against the harmonic's bin
set expected [expr {10.0 * log10(($harmonic ** 2 / 2) / ($amplitude ** 2 / 2 + $noise_power))}]
set measured [sndr::measure $samples $harmonic_bin]
expect "harmonic's bin [format %.3f $expected] dB" [expr {abs($measured - $expected) < 0.1}] \
    "(measured [format %.3f $measured])"

# Offset-binary codes: a large mean leaves the answer alone
set shifted [record $count $bin $amplitude $harmonic_bin $harmonic $noise_power 512.0]
expect "mean of 512 ignored" \
    [expr {abs([sndr::measure $shifted $bin] - [sndr::measure $samples $bin]) < 1e-6}]

# Ideal 10-bit quantiser on a full-scale prime-bin tone gives about 6.02 N + 1.76 dB
set codes {}
for {set n 0} {$n < 1024} {incr n} {
    lappend codes [expr {floor(512.0 + 511.5 * sin(2.0 * $pi * 509 * $n / 1024.0))}]
}
set measured [sndr::measure $codes 509]
expect "ideal 10-bit quantiser within 0.5 dB of 61.96" [expr {abs($measured - 61.96) < 0.5}] \
    "(measured [format %.3f $measured])"

# Record file round trip
set path [file join $work sndr_record.txt]
set handle [open $path w]
puts $handle [join $codes "\n"]
close $handle
expect "record read back" [expr {[sndr::read_record $path] == $codes}]

# Inputs that must fail
puts "checking inputs that must fail"
expect_error "missing record" {sndr::read_record [file join $work no_such_record.txt]} {missing}
expect_error "garbled record" {sndr::read_record [file join $root tests cases sndr_garbled.txt]} {line 3}
expect_error "empty record" {sndr::read_record [file join $root tests cases sndr_empty.txt]} {empty}
expect_error "bin zero" {sndr::measure $samples 0} {bin}
expect_error "bin at Nyquist" {sndr::measure $samples 128} {bin}
expect_error "too few samples" {sndr::measure {1 2 3} 1} {too few}
set pure {}
for {set n 0} {$n < 64} {incr n} { lappend pure [expr {sin(2.0 * $pi * 31 * $n / 64.0)}] }
expect_error "tone with nothing beside it" {sndr::measure $pure 31} {no noise}

exit $failed
