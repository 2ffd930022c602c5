# Sine-histogram DNL and INL tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model linearity.tcl]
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

# Quantise a 5 % overdriven coherent sine with a 6-bit quantiser whose
# transition 20 is moved by shift LSB
proc record {shift} {
    global pi
    set size 64
    set lsb [expr {2.0 / $size}]
    set levels {}
    for {set k 0} {$k < $size - 1} {incr k} {
        set level [expr {-1.0 + ($k + 1) * $lsb}]
        if {$k == 20} { set level [expr {$level + $shift * $lsb}] }
        lappend levels $level
    }
    set codes {}
    set count 65536
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {1.05 * sin(2.0 * $pi * 4099 * $n / $count) + 0.01}]
        set code 0
        foreach level $levels {
            if {$value > $level} { incr code } else break
        }
        lappend codes $code
    }
    return $codes
}

# An ideal quantiser reads flat
set result [linearity::measure [record 0.0] 6]
expect "ideal quantiser: DNL [format {%.3f to %.3f} [dict get $result dnl_min] [dict get $result dnl_max]] within 0.05 LSB" \
    [expr {abs([dict get $result dnl_min]) < 0.05 && abs([dict get $result dnl_max]) < 0.05}]

# Transition 20 half an LSB late widens code 20 and narrows code 21, and the reverse
foreach {shift wide narrow} {0.5 20 21 -0.5 21 20} {
    set result [linearity::measure [record $shift] 6]
    set dnl [dict get $result dnl]
    set inl [dict get $result inl]
    set ok [expr {abs([lindex $dnl [expr {$wide - 1}]] - 0.5) < 0.05
                  && abs([lindex $dnl [expr {$narrow - 1}]] + 0.5) < 0.05
                  && abs([dict get $result dnl_max] - 0.5) < 0.05
                  && abs([dict get $result dnl_min] + 0.5) < 0.05
                  && abs([lindex $inl 20] - $shift) < 0.05}]
    expect "transition 20 moved by $shift LSB: code $wide wide, code $narrow narrow" $ok
}

# Records that must fail
expect_error "missing code" {linearity::measure [lmap code [record 0.0] {expr {$code == 30 ? 31 : $code}}] 6} \
    {code 30 is never hit}
expect_error "garbled code" {linearity::measure [lreplace [record 0.0] 5 5 x7] 6} {not a 6-bit code}
expect_error "short record" {linearity::measure {1 2 3} 6} {too few}

if {$failed} {
    puts "linearity tests failed"
    exit 1
}
puts "linearity tests passed"
