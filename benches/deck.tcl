# Decks of the command benches

namespace eval deck {}

# Copy a deck with the corner header, the cells and any extra lines under its title line
proc deck::write {source target {extra {}}} {
    set in [open $source]
    set lines [split [read $in] "\n"]
    close $in
    set out [open $target w]
    puts $out [lindex $lines 0]
    puts $out ".include $::env(SIGNOFF_HEADER)"
    puts $out ".include $::env(SIGNOFF_NETLIST)"
    foreach line $extra { puts $out $line }
    puts $out [join [lrange $lines 1 end] "\n"]
    close $out
}
