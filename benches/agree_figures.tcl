# Agree bench tables, plants and figures

namespace eval agree {
    variable codes {-7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7}

    # Plants inside the range must keep every vote of the search at least this
    # share of the mean fine step away from its threshold.
    variable margin_share 0.35
}

# Read the level loop's trip points into a dict: fine F and coarse C, in mV
proc agree::parse_levels {text} {
    variable codes
    set trips [dict create]
    foreach line [split $text "\n"] {
        if {![string match "level coarse *" $line]} { continue }
        if {![regexp {^level coarse (-?\d+) fine (-?\d+) trip (-?\d+(?:\.\d+)?) mV} $line -> coarse fine trip]} {
            error "garbled level line: $line"
        }
        if {$coarse != 0 && $fine != 0} { error "level off both axes: $line" }
        set keys {}
        if {$coarse == 0} { lappend keys "fine $fine" }
        if {$fine == 0} { lappend keys "coarse $coarse" }
        foreach key $keys {
            if {[dict exists $trips $key]} { error "level measured twice: $line" }
            dict set trips $key $trip
        }
    }
    foreach code $codes {
        foreach axis {fine coarse} {
            if {![dict exists $trips "$axis $code"]} { error "no trip point at $axis code $code" }
        }
    }
    return $trips
}

# Model parameters from trip points: the comparator's own offset and the
# level of each code, both as input-referred offsets
proc agree::model_table {trips} {
    variable codes
    set zero [dict get $trips "fine 0"]
    set table [dict create offset [expr {-$zero}]]
    foreach code $codes {
        foreach axis {fine coarse} {
            dict set table "$axis $code" [expr {$zero - [dict get $trips "$axis $code"]}]
        }
    }
    return $table
}

proc agree::write_params {path table corner} {
    variable codes
    set out [open $path w]
    puts $out "# katsar model parameters from the agree bench at corner $corner"
    puts $out "# trip points of the bare comparator at the final-bit common mode; a positive offset"
    puts $out "# makes the comparator decide as if vinp - vinn were larger by that much"
    puts $out [format "offset 0 %.4f" [dict get $table offset]]
    foreach axis {coarse fine} {
        foreach code $codes {
            puts $out [format "%s %d 0 %.4f" $axis $code [dict get $table "$axis $code"]]
        }
    }
    puts $out "noise_mv 0"
    puts $out "ktc_uv 0"
    close $out
}

# Offset cancelled by a code, additive in the two tables
proc agree::cancelled {table coarse fine} {
    return [expr {-([dict get $table "coarse $coarse"] + [dict get $table "fine $fine"])}]
}

# Run the controller's search on the table for a total offset (own plus
# plant). Returns the end, the code, the residual, the number of votes and
# the smallest distance of a vote from its threshold.
proc agree::search {table total} {
    set margin [expr {abs($total)}]
    set votes 1
    set positive [expr {$total > 0}]
    set step [expr {$positive ? 1 : -1}]
    set coarse 0
    set fine [expr {7 * $step}]

    # coarse steps while the vote agrees
    while 1 {
        set error [expr {$total - [cancelled $table $coarse $fine]}]
        set margin [expr {min($margin, abs($error))}]
        incr votes
        if {($error > 0) != $positive} { break }
        if {$coarse == 7 * $step} {
            return [dict create end sat coarse $coarse fine $fine residual $error votes $votes margin $margin]
        }
        incr coarse $step
    }

    # fine sweep toward the other end until the vote agrees again
    while 1 {
        incr fine [expr {-$step}]
        set error [expr {$total - [cancelled $table $coarse $fine]}]
        set margin [expr {min($margin, abs($error))}]
        incr votes
        if {($error > 0) == $positive} {
            return [dict create end done coarse $coarse fine $fine residual $error votes $votes margin $margin]
        }
        if {$fine == -7 * $step} {
            return [dict create end sat coarse $coarse fine $fine residual $error votes $votes margin $margin]
        }
    }
}

# Totals midway between adjacent fine levels of every coarse code, where the
# search ends with cal_done and no vote lies closer than the margin
proc agree::candidates {table} {
    variable codes
    variable margin_share
    set fine_mean [expr {([cancelled $table 0 7] - [cancelled $table 0 -7]) / 14.0}]
    if {$fine_mean <= 0} { error "fine levels do not rise with the code" }
    set least [expr {$margin_share * $fine_mean}]
    set found {}
    foreach coarse $codes {
        foreach fine [lrange $codes 0 end-1] {
            set total [expr {0.5 * ([cancelled $table $coarse $fine] + [cancelled $table $coarse [expr {$fine + 1}]])}]
            set end [search $table $total]
            if {[dict get $end end] eq "done" && [dict get $end margin] >= $least} {
                lappend found [list $total [dict get $end votes] [dict get $end margin]]
            }
        }
    }
    return $found
}

# The candidate nearest a target; of two as near, the one with more margin
proc agree::nearest {found target} {
    set best {}
    foreach candidate $found {
        lassign $candidate total votes margin
        set distance [expr {abs($total - $target)}]
        if {$best eq "" || $distance < [lindex $best 0] - 1e-9
                || (abs($distance - [lindex $best 0]) <= 1e-9 && $margin > [lindex $best 2])} {
            set best [list $distance $total $margin]
        }
    }
    if {$best eq ""} { error "no plant inside the range near $target mV" }
    return [lindex $best 1]
}

# Plants of the bench: name, target total offset, plant in mV (rounded to the
# bench DAC's 10 uV) and whether it lies inside the range
proc agree::plants {table} {
    set found [candidates $table]
    set own [dict get $table offset]
    set coarse_mean [expr {0.5 * ([cancelled $table 3 0] + [cancelled $table 4 0])}]
    set two_coarse [expr {[cancelled $table 2 0] + 0.5 * ([cancelled $table 2 1] - [cancelled $table 2 0])}]
    set range_pos [cancelled $table 7 7]
    set range_neg [expr {-[cancelled $table -7 -7]}]
    if {$range_pos <= 0 || $range_neg <= 0} { error "trim range is empty on one side" }

    set list {}
    foreach {name target} [list zero 0.0 two_coarse $two_coarse three_and_half $coarse_mean \
                               plus_40 40.0 minus_40 -40.0] {
        set total [nearest $found $target]
        lappend list [list $name $target [format %.2f [expr {$total - $own}]] 1]
    }
    foreach {name target} [list beyond_pos [expr {1.2 * $range_pos}] beyond_neg [expr {-1.2 * $range_neg}]] {
        lappend list [list $name $target [format %.2f [expr {$target - $own}]] 0]
    }
    return $list
}

# Transistor results by plant index from the loop's lines
proc agree::parse_transistor {text count} {
    set results [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^plant (\d+): planted (-?[\d.]+) mV, done_clocks (\d+), cal_done ([01]), cal_sat ([01]), coarse (-?\d), fine (-?\d)} \
                $line -> k plant clocks done sat coarse fine]} {
            dict set results $k plant $plant
            dict set results $k clocks $clocks
            dict set results $k cal_done $done
            dict set results $k cal_sat $sat
            dict set results $k coarse $coarse
            dict set results $k fine $fine
        } elseif {[regexp {^plant (\d+): residual (-?[\d.]+) mV} $line -> k residual]} {
            dict set results $k residual $residual
        } elseif {[string match "plant *" $line]} {
            error "garbled plant line: $line"
        }
    }
    for {set k 0} {$k < $count} {incr k} {
        if {![dict exists $results $k cal_done]} { error "no search result for plant $k" }
    }
    return $results
}

# Model result from its printed lines
proc agree::parse_model {text} {
    set result [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(cal_done|cal_sat|done_clocks|coarse_code|fine_code|residual_mv) = (\S+)\s*$} $line -> name value]} {
            if {![regexp {^-?\d+(\.\d+)?([eE][-+]?\d+)?$} $value]} { error "garbled model line: $line" }
            if {[dict exists $result $name]} { error "model printed $name twice" }
            dict set result $name $value
        }
    }
    foreach name {cal_done cal_sat done_clocks coarse_code fine_code residual_mv} {
        if {![dict exists $result $name]} { error "model printed no $name" }
    }
    return $result
}

# The three figures. A plant inside the range must end with cal_done and a
# residual, one beyond it with cal_sat; the difference is taken over the
# plants that end with cal_done on both.
proc agree::figures {plants transistor model} {
    set difference ""
    set worst ""
    set errors 0
    set k 0
    foreach plant $plants {
        lassign $plant name target value in_range
        set ours [dict get $transistor $k]
        set theirs [dict get $model $k]
        foreach result [list $ours $theirs] {
            set wrong [expr {$in_range ? !([dict get $result cal_done] && ![dict get $result cal_sat])
                                       : !([dict get $result cal_sat] && ![dict get $result cal_done])}]
            if {$wrong} { break }
        }
        if {$wrong} { incr errors }
        if {$in_range} {
            if {![dict exists $ours residual]} { error "no transistor residual for plant $k ($name)" }
            set residual [dict get $ours residual]
            if {$worst eq "" || abs($residual) > $worst} { set worst [expr {abs($residual)}] }
            if {[dict get $ours cal_done] && [dict get $theirs cal_done]} {
                set gap [expr {abs([dict get $theirs residual_mv] - $residual)}]
                if {$difference eq "" || $gap > $difference} { set difference $gap }
            }
        }
        incr k
    }
    if {$difference eq ""} { error "no plant ended with cal_done on both transistors and model" }
    if {$worst eq ""} { error "no plant inside the range" }
    return [dict create residual_difference_mv $difference worst_residual_mv $worst cal_sat_errors $errors]
}
