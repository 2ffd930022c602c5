# Real-number model tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model sndr.tcl]
set work [file join $root build tests model]
file mkdir $work
set cases [file join $root tests cases]
set failed 0

proc expect {name passed {detail ""}} {
    global failed
    if {$passed} {
        puts "pass: $name"
    } else {
        puts "FAIL: $name $detail"
        set failed 1
    }
    flush stdout
}

# Compile the model with the controller
set image [file join $work katsar_model.vvp]
set sources [list [file join $root model katsar_model.sv]]
foreach name {katsar_ctrl katsar_sar katsar_search katsar_sequencer katsar_sync} {
    lappend sources [file join $root rtl $name.sv]
}
puts "compiling the model"
if {[catch {exec iverilog -g2012 -s katsar_model -o $image {*}$sources 2>@1} message]} {
    puts $message
    expect "model compiles" 0
    exit 1
}

# Run the model; returns its exit status and its "name = value" lines as a dict
proc run_model {arguments} {
    global image
    set status [catch {exec vvp -n $image {*}$arguments 2>@1} output]
    set values [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (-?[0-9.]+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return [list $status $values $output]
}

# Write a copy of the ideal parameters with some lines replaced
proc variant {name replacements} {
    global cases work
    set in [open [file join $cases model_ideal.txt]]
    set text [read $in]
    close $in
    foreach {pattern line} $replacements {
        if {[regsub -line -- $pattern $text $line text] != 1} {
            error "variant $name: no line matches $pattern"
        }
    }
    set path [file join $work $name.txt]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# SNDR of a 251-cycle tone in 512 samples
proc tone_sndr {params {extra {}}} {
    global work
    set record [file join $work tone.txt]
    file delete $record
    lassign [run_model [list +params=$params +mode=tone +bin=251 +samples=512 +amplitude=0.95 \
                            +record=$record +seed=3 {*}$extra]] status values output
    if {$status} { return -code error "model failed: $output" }
    return [sndr::measure [sndr::read_record $record] 251]
}

# Calibration against planted offsets of both signs; the ideal trim steps
# are 7.5 mV coarse and 1 mV fine, and a vote at exactly zero reads low
set ideal [file join $cases model_ideal.txt]
foreach {plant coarse fine residual} {
    3.0    0  2  1.0
    -3.2   0 -3 -0.2
    20.0   2  4  1.0
    -31.4 -4 -1 -0.4
} {
    lassign [run_model [list +params=$ideal +mode=cal +plant_mv=$plant]] status values
    set ok [expr {$status == 0 && [dict exists $values residual_mv]}]
    if {$ok} {
        set ok [expr {[dict get $values cal_done] == 1 && [dict get $values cal_sat] == 0
                      && [dict get $values coarse_code] == $coarse && [dict get $values fine_code] == $fine
                      && abs([dict get $values residual_mv] - $residual) < 1e-3}]
    }
    expect "calibration with $plant mV planted ends at coarse $coarse, fine $fine" $ok "($values)"
}

# Offsets beyond the trim range saturate
foreach plant {70.0 -70.0} {
    lassign [run_model [list +params=$ideal +mode=cal +plant_mv=$plant]] status values
    expect "calibration with $plant mV planted saturates" \
        [expr {$status == 0 && [dict exists $values cal_sat] && [dict get $values cal_sat] == 1}] "($values)"
}

# With 10 units of top plate the votes are taken at 9.58 mV common mode,
# where the offset falls from 4 mV by 0.1 mV for each mV
set sloped [variant sloped {{^offset 0 0$} {offset 0 4} {^offset 250 0$} {offset 250 -21}
                            {^top p 1$} {top p 11} {^top n 1$} {top n 11}}]
lassign [run_model [list +params=$sloped +mode=cal]] status values
expect "offset interpolated over common mode" \
    [expr {$status == 0 && [dict exists $values residual_mv] && [dict get $values fine_code] == 3
           && abs([dict get $values residual_mv] - 0.0421) < 1e-3}] "($values)"

# With the 250 mV line left out, the offset runs straight from 0 V to 500 mV
set skipped [variant skipped {{^offset 0 0$} {offset 0 4} {^offset 250 0\n} {} {^offset 500 0$} {offset 500 -46}
                              {^top p 1$} {top p 11} {^top n 1$} {top n 11}}]
lassign [run_model [list +params=$skipped +mode=cal]] status values
expect "offset interpolated across a missing common mode" \
    [expr {$status == 0 && [dict exists $values residual_mv] && [dict get $values fine_code] == 3
           && abs([dict get $values residual_mv] - 0.0421) < 1e-3}] "($values)"

# Ideal parameters give the quantisation SNDR of a -0.45 dBFS tone, 61.5 dB
set sndr [tone_sndr $ideal]
expect "ideal SNDR [format %.2f $sndr] dB within 0.5 dB of 61.5" [expr {abs($sndr - 61.5) < 0.5}]

# kT/C noise of 2 mV rms adds to the quantisation noise: 50.2 dB
set sampled [variant sampled {{^ktc_uv 0$} {ktc_uv 2000}}]
set sndr [tone_sndr $sampled]
expect "kT/C noise of 2 mV gives [format %.2f $sndr] dB, within 1 dB of 50.2" [expr {abs($sndr - 50.2) < 1.0}]

# Comparator noise of many LSB sets the error, so doubling it costs 6 dB. A
# wrong decision leaves an error no larger than the residue it was made on,
# so at 1 LSB and below it costs less than the same noise on the input.
set sndr_low [tone_sndr [variant noise10 {{^noise_mv 0$} {noise_mv 10}}]]
set sndr_high [tone_sndr [variant noise20 {{^noise_mv 0$} {noise_mv 20}}]]
set step [expr {$sndr_low - $sndr_high}]
expect "comparator noise from 10 to 20 mV costs [format %.2f $step] dB, within 0.7 dB of 6.0" \
    [expr {abs($step - 6.0) < 0.7}]
set noisy [variant noisy {{^noise_mv 0$} {noise_mv 2}}]
set sndr [tone_sndr $noisy]
expect "comparator noise of 2 mV gives [format %.2f $sndr] dB, between 50.2 and 60" \
    [expr {$sndr > 50.2 && $sndr < 60.0}]

# A most significant bit 4 units short on one half costs far more than a
# dB, and the same error on the least significant bit costs almost nothing
set short [variant short {{^weight p 8 256$} {weight p 8 252}}]
set sndr_short [tone_sndr $short]
set lsb [variant lsb {{^weight p 0 1$} {weight p 0 1.1}}]
set sndr_lsb [tone_sndr $lsb]
expect "bit 8 four units short gives [format %.2f $sndr_short] dB, below 56" [expr {$sndr_short < 56.0}]
expect "bit 0 a tenth of a unit long gives [format %.2f $sndr_lsb] dB, above 61" [expr {$sndr_lsb > 61.0}]

# The majority of five rejects comparator noise that one decision a vote passes
set spread {}
foreach votes {1 5} {
    set codes {}
    for {set seed 1} {$seed <= 12} {incr seed} {
        lassign [run_model [list +params=$noisy +mode=cal +votes=$votes +seed=$seed]] status values
        if {$status == 0} { lappend codes [dict get $values fine_code] }
    }
    lappend spread [llength [lsort -unique $codes]]
}
expect "final fine codes over 12 seeds: [lindex $spread 0] with one vote, [lindex $spread 1] with five" \
    [expr {[lindex $spread 0] > [lindex $spread 1]}]

# A file of the comparator alone, with no array and the offset and trim at
# 0 V only, calibrates as the whole ideal file does
set in [open $ideal]
set lines [split [read $in] "\n"]
close $in
set out [open [file join $work comparator_only.txt] w]
foreach line $lines {
    if {[regexp {^(weight|top) } $line] || [regexp {^offset (250|500) } $line]
        || [regexp {^(coarse|fine) -?\d+ (250|500) } $line]} continue
    puts $out $line
}
close $out
lassign [run_model [list +params=[file join $work comparator_only.txt] +mode=cal +plant_mv=-31.4]] status values
expect "comparator-only file calibrates as the whole file" [expr {$status == 0 && [dict exists $values fine_code]
    && [dict get $values coarse_code] == -4 && [dict get $values fine_code] == -1
    && abs([dict get $values residual_mv] + 0.4) < 1e-3}] "($values)"

# Garbled, missing and unreached items stop the model
set no_offset [variant no_offset {{^offset 0 0\n} {} {^offset 250 0\n} {} {^offset 500 0\n} {}}]
foreach {name params} [list \
        "garbled line" [file join $cases model_garbled.txt] \
        "missing weight" [file join $cases model_missing.txt] \
        "no offset line" $no_offset \
        "missing file" [file join $work no_such_file.txt]] {
    lassign [run_model [list +params=$params +mode=cal]] status values output
    expect "$name stops the model" [expr {$status != 0 && [regexp {FATAL} $output]}]
}
set unreached [variant unreached {{^coarse 2 0 -15\n} {} {^coarse 2 250 -15\n} {} {^coarse 2 500 -15\n} {}}]
lassign [run_model [list +params=$unreached +mode=cal +plant_mv=-3.2]] status values output
expect "a missing code that the search does not reach is allowed" [expr {$status == 0}]
lassign [run_model [list +params=$unreached +mode=cal +plant_mv=20.0]] status values output
expect "a missing code that the search reaches stops the model" [expr {$status != 0 && [regexp {coarse code 2} $output]}]

if {$failed} {
    puts "model tests failed"
    exit 1
}
puts "model tests passed"
