#!/usr/bin/env tclsh
# Model bench command

proc fail {message} {
    puts "model bench failed: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
set dir $::env(SIGNOFF_DIR)
set root [pwd]
set corner $::env(SIGNOFF_CORNER)
set temperature $::env(SIGNOFF_TEMP)
if {![string is double -strict $temperature]} { fail "SIGNOFF_TEMP is $temperature" }
source [file join $root model sndr.tcl]
source [file join $root benches deck.tcl]

# Put the corner header and the cells under a deck's title line, and run it
proc run_deck {name {parameters {}}} {
    global root dir
    set deck [file join $dir ${name}_run.sp]
    deck::write [file join $root model $name.sp] $deck $parameters

    puts "running $name at corner $::corner"
    flush stdout
    set log [open [file join $dir ${name}_run.log] w]
    set pipe [open "|stdbuf -oL ngspice -b [file tail $deck] 2>@1" r]
    set output {}
    set finished 0
    set stopped ""
    while {[gets $pipe line] >= 0} {
        puts $log $line
        lappend output $line
        if {[regexp {^(error|trip |search |reference |[a-z_0-9]+ = )} $line]
                && ![regexp {^share_} $line]} {
            puts $line
            flush stdout
        }
        if {[regexp {^trip search finished} $line]} { set finished 1 }

        # The trip deck's own stop at its finished flag is reported as an
        # interrupted run, so only a stop before that line counts.
        if {$stopped eq "" && !$finished
                && [regexp {Timestep too small|simulation\(s\) aborted|^Error|^error} $line]} {
            set stopped $line
        }
    }
    set status [catch {close $pipe}]
    close $log
    if {$stopped ne ""} { return -code error "ngspice stopped in $name: $stopped" }
    if {$status && !$finished} { fail "ngspice returned an error in $name, see ${name}_run.log" }
    return $output
}

# Figures printed as "name = value"
proc figure {output name} {
    foreach line $output {
        if {[regexp "^$name = (\[-+0-9.eE\]+)\\s*$" $line -> value] && [string is double -strict $value]} {
            return $value
        }
    }
    fail "no $name in the deck's output"
}

cd $dir

# Compile the search loop and the model next to the run
puts "compiling model/trip_search.sv and the model"
flush stdout
set rtl {}
foreach name {katsar_ctrl katsar_sar katsar_search katsar_sequencer katsar_sync} {
    lappend rtl [file join $root rtl $name.sv]
}
if {[catch {exec iverilog -g2012 -o trip_search.vvp [file join $root model trip_search.sv]} message]} {
    fail "iverilog: $message"
}
if {[catch {exec iverilog -g2012 -s katsar_model -o katsar_model.vvp \
        [file join $root model katsar_model.sv] {*}$rtl} message]} {
    fail "iverilog: $message"
}

# Trip points of the comparator at the codes that the search reaches
if {[catch {run_deck trips} output]} { fail $output }
if {[lsearch -regexp $output {^trip search finished}] < 0} {
    fail "the trip search did not finish cleanly, see trips_run.log"
}
set integration_ns [figure $output integration_ns]
set integration_level [figure $output integration_level]
foreach line $output {
    if {[regexp {^trip cm (\d+) coarse (-?\d+) fine (-?\d+) = (-?[0-9.]+) mV} $line -> cm coarse fine value]} {
        set trip($cm,$coarse,$fine) $value
    }
    regexp {^reference code coarse (-?\d+) fine (-?\d+)} $line -> reference_coarse reference_fine
}
if {![info exists reference_coarse]} { fail "no reference code in the trip search" }
if {$integration_ns <= 0.1 || $integration_level <= 0} { fail "no integration phase in the trip deck" }

# Copy the input pair and tail device out of the comparator in this run's netlist
proc pair_devices {} {
    set in [open $::env(SIGNOFF_NETLIST)]
    set text [read $in]
    close $in
    regsub -all {\n\+} $text " " text
    set inside 0
    set devices {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "comparator"}]
            continue
        }
        if {[string tolower [lindex $words 0]] eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [llength $words] < 6 || [lindex $words 5] ne "sg13_lv_pmos"} continue
        lassign [lrange $words 1 4] drain gate source bulk
        set ends [lsort [list $drain $source]]
        set map {}
        if {$gate in {inp inn} && ($ends eq [lsort [list tail int[string index $gate 2]]])} {
            set side [string index $gate 2]
            set map [list $gate gate_$side int$side drain_$side tail tail $bulk vdd]
        } elseif {$gate eq "reset" && $ends eq {tail vdd}} {
            set map [list reset 0 tail tail vdd vdd]
        }
        if {$map eq {}} continue
        set nodes {}
        foreach node [list $drain $gate $source $bulk] {
            if {![dict exists $map $node]} { fail "pair device with an unexpected node: $line" }
            lappend nodes [dict get $map $node]
        }
        lappend devices [join [list "x[lindex $words 0]" {*}$nodes {*}[lrange $words 5 end]]]
    }
    return $devices
}

set devices [pair_devices]
set counts [list [llength [lsearch -all $devices {* drain_p *}]] [llength [lsearch -all $devices {* drain_n *}]] \
                 [llength [lsearch -all $devices {* 0 vdd vdd *}]]]
if {[lindex $counts 0] == 0 || [lindex $counts 0] != [lindex $counts 1] || [lindex $counts 2] == 0} {
    fail "input pair and tail device not found in the comparator netlist (counts $counts)"
}
set out [open pair_devices.spice w]
puts $out [join $devices "\n"]
close $out
puts "pair devices: [lindex $counts 0] a side, tail devices: [lindex $counts 2]"

# Comparator noise: the pair's input-referred noise over the integration window
set noise_stop [expr {0.5e9 / $integration_ns}]
if {[catch {run_deck noise [list ".param drain_level=[expr {$integration_level / 2.0}]" \
                                 ".csparam noise_stop=$noise_stop"]} output]} {
    fail $output
}
set noise_mv [figure $output pair_noise_mv]
if {!($noise_mv > 0.0 && $noise_mv < 10.0)} { fail "pair noise of $noise_mv mV is not plausible" }
puts "note: comparator noise is an estimate from .noise of the input pair, integrated to [format %.3g $noise_stop] Hz"

# DAC weights and top-plate capacitance
if {[catch {run_deck weights} output]} { fail $output }
set boltzmann 1.380649e-23
set ktc_variance 0.0
foreach half {p n} {
    set sum 0.0
    for {set k 0} {$k < 9} {incr k} {
        set share($half,$k) [figure $output share_$half$k]
        set sum [expr {$sum + $share($half,$k)}]
    }
    if {!($sum > 0.9 && $sum < 1.0)} { fail "shares of half $half add up to $sum" }
    set unit [expr {$sum / 511.0}]
    for {set k 0} {$k < 9} {incr k} {
        set weight($half,$k) [expr {$share($half,$k) / $unit}]
    }
    set top($half) [expr {1.0 / $unit - 511.0}]
    set capacitance [figure $output capacitance_$half]
    set ktc_variance [expr {$ktc_variance + $boltzmann * ($temperature + 273.15) / $capacitance}]
    puts [format "half %s: weights %s, top %.4f units, %.3f pF" $half \
        [join [lmap k {0 1 2 3 4 5 6 7 8} {format %.4f $weight($half,$k)}] " "] $top($half) [expr {$capacitance * 1e12}]]
}
set ktc_uv [expr {sqrt($ktc_variance) * 1e6}]

# Offset and trim levels. At 0 V every level is the shift of the trip point
# that its code makes; at 250 and 500 mV the levels are those at 0 V scaled
# by what the reference code trims there against what it trims at 0 V.
set reference "$reference_coarse,$reference_fine"
set levels {}
foreach cm {0 250 500} {
    if {![info exists trip($cm,0,0)] || ![info exists trip($cm,$reference)]} {
        fail "trip points at $cm mV are missing"
    }
    set offset($cm) [expr {0.0 - $trip($cm,0,0)}]
    set scale($cm) [expr {($trip($cm,$reference) - $trip($cm,0,0)) / ($trip(0,$reference) - $trip(0,0,0))}]
    if {!($scale($cm) > 0.3 && $scale($cm) < 3.0)} {
        fail "trim at $cm mV is [format %.3f $scale($cm)] times that at 0 V"
    }
}
foreach name [lsort -dictionary [array names trip 0,*]] {
    lassign [split $name ,] cm coarse fine
    if {$coarse != 0 && $fine != 0} continue
    set level [expr {$trip($name) == $trip(0,0,0) ? 0.0 : $trip(0,0,0) - $trip($name)}]
    foreach cm {0 250 500} {
        if {$coarse != 0 || $fine == 0} {
            lappend levels [format "coarse %d %d %.4f" $coarse $cm [expr {$scale($cm) * $level}]]
        }
        if {$fine != 0 || $coarse == 0} {
            lappend levels [format "fine %d %d %.4f" $fine $cm [expr {$scale($cm) * $level}]]
        }
    }
}

# Parameter file of the model
proc write_params {path noise ktc} {
    global weight top offset levels corner
    set out [open $path w]
    puts $out "# katsar model parameters, corner $corner"
    foreach half {p n} {
        for {set k 0} {$k < 9} {incr k} {
            puts $out [format "weight %s %d %.6f" $half $k $weight($half,$k)]
        }
        puts $out [format "top %s %.6f" $half $top($half)]
    }
    foreach cm {0 250 500} {
        puts $out [format "offset %d %.4f" $cm $offset($cm)]
    }
    puts $out [join $levels "\n"]
    puts $out [format "noise_mv %.5f" $noise]
    puts $out [format "ktc_uv %.3f" $ktc]
    close $out
}
write_params model_params.txt $noise_mv $ktc_uv
write_params model_params_quiet.txt 0 0

puts [format "offset_0_mv = %.4f" $offset(0)]
puts [format "offset_250_mv = %.4f" $offset(250)]
puts [format "offset_500_mv = %.4f" $offset(500)]
puts [format "trim_scale_250 = %.4f" $scale(250)]
puts [format "trim_scale_500 = %.4f" $scale(500)]
puts [format "top_p_units = %.4f" $top(p)]
puts [format "top_n_units = %.4f" $top(n)]
puts [format "noise_mv = %.4f" $noise_mv]
puts [format "ktc_uv = %.3f" $ktc_uv]
flush stdout

# Run the model and collect its "name = value" lines
proc run_model {arguments} {
    if {[catch {exec vvp -n katsar_model.vvp {*}$arguments 2>@1} output]} {
        fail "model run with $arguments failed: $output"
    }
    set values [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (-?[0-9.]+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    foreach name {cal_done cal_sat done_clocks coarse_code fine_code residual_mv} {
        if {![dict exists $values $name]} { fail "model run with $arguments printed no $name" }
    }
    return $values
}

# Near-Nyquist tone, coherently sampled, noise on
set samples 2048
set bin 1021
set amplitude 0.95
puts "converting a tone of $bin cycles in $samples samples, $amplitude V differential"
flush stdout
set result [run_model [list +params=model_params.txt +mode=tone +seed=1 +votes=5 +bin=$bin \
                           +samples=$samples +amplitude=$amplitude +record=tone_codes.txt]]
puts [format "calibration: done %d, saturated %d, coarse %d, fine %d, residual %.4f mV" \
    [dict get $result cal_done] [dict get $result cal_sat] [dict get $result coarse_code] \
    [dict get $result fine_code] [dict get $result residual_mv]]
if {[catch {sndr::measure [sndr::read_record tone_codes.txt] $bin} sndr_db]} {
    fail $sndr_db
}
puts [format "sndr_db = %.3f" $sndr_db]
flush stdout

# Calibrated residual with noise on, one decision a vote and five. Each seed
# plants its own offset, uniform over +-2 mV, so that the votes fall at every
# distance from a trim level, and the residual is taken from that of the same
# plant with noise off: what is left is the noise that the search passes.
set seeds 100
expr {srand(2027)}
set errors(1) {}
set errors(5) {}
for {set seed 1} {$seed <= $seeds} {incr seed} {
    set plant [format %.4f [expr {4.0 * rand() - 2.0}]]
    set quiet [run_model [list +params=model_params_quiet.txt +mode=cal +votes=5 +plant_mv=$plant]]
    foreach votes {1 5} {
        set noisy [run_model [list +params=model_params.txt +mode=cal +votes=$votes +seed=$seed +plant_mv=$plant]]
        lappend errors($votes) [expr {[dict get $noisy residual_mv] - [dict get $quiet residual_mv]}]
    }
}
foreach votes {1 5} {
    set squares 0.0
    set moved 0
    foreach error $errors($votes) {
        set squares [expr {$squares + $error ** 2}]
        if {abs($error) > 1e-3} { incr moved }
    }
    puts "$votes decision(s) a vote: $moved of $seeds calibrations end on another code than with noise off"
    puts [format "residual_rms_${votes}vote_mv = %.4f" [expr {sqrt($squares / $seeds)}]]
}
puts "model bench finished"
