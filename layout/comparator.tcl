# Comparator core layout

# Devices: name, type, w and l in um, then drain, gate, source and bulk nets
set devices {
    xclkp    p 0.5   0.13  reset    clk      vdd      vdd
    xclkn    n 0.3   0.13  reset    clk      vss      vss
    xtail    p 1.1   2     tail     reset    vdd      vdd
    xinp     p 6     0.35  intp     inp      tail     vdd
    xinn     p 6     0.35  intn     inn      tail     vdd
    xcrossp  p 1     0.26  latchp   latchn   intp     tail
    xcrossn  p 1     0.26  latchn   latchp   intn     tail
    xholdp   n 0.3   0.13  latchp   latchn   vss      vss
    xholdn   n 0.3   0.13  latchn   latchp   vss      vss
    xresip   n 0.15  0.13  intp     reset    vss      vss
    xresin   n 0.15  0.13  intn     reset    vss      vss
    xreslp   n 0.15  0.13  latchp   reset    vss      vss
    xresln   n 0.15  0.13  latchn   reset    vss      vss
    xsensepp p 0.3   0.13  latchpb  latchp   vdd      vdd
    xsensepn n 0.15  0.13  latchpb  latchp   vss      vss
    xsensenp p 0.3   0.13  latchnb  latchn   vdd      vdd
    xsensenn n 0.15  0.13  latchnb  latchn   vss      vss
    xoutpp1  p 0.3   0.13  outp     latchnb  vdd      vdd
    xoutpp2  p 0.3   0.13  outp     outn     vdd      vdd
    xoutpn1  n 0.3   0.13  outp     latchnb  stackp   vss
    xoutpn2  n 0.3   0.13  stackp   outn     vss      vss
    xoutnp1  p 0.3   0.13  outn     latchpb  vdd      vdd
    xoutnp2  p 0.3   0.13  outn     outp     vdd      vdd
    xoutnn1  n 0.3   0.13  outn     latchpb  stackn   vss
    xoutnn2  n 0.3   0.13  stackn   outp     vss      vss
    xcp0     p 0.66  0.35  coarsep0 inp      tail     vdd
    xcp1     p 0.74  0.35  coarsep1 inp      tail     vdd
    xcp2     p 0.86  0.35  coarsep2 inp      tail     vdd
    xcp3     p 0.975 0.35  coarsep3 inp      tail     vdd
    xcp4     p 1.11  0.35  coarsep4 inp      tail     vdd
    xcp5     p 1.285 0.35  coarsep5 inp      tail     vdd
    xcp6     p 1.49  0.35  coarsep6 inp      tail     vdd
    xscp0    n 0.45  0.13  intp     cp0      coarsep0 vss
    xscp1    n 0.55  0.13  intp     cp1      coarsep1 vss
    xscp2    n 0.65  0.13  intp     cp2      coarsep2 vss
    xscp3    n 0.75  0.13  intp     cp3      coarsep3 vss
    xscp4    n 0.85  0.13  intp     cp4      coarsep4 vss
    xscp5    n 0.95  0.13  intp     cp5      coarsep5 vss
    xscp6    n 1.05  0.13  intp     cp6      coarsep6 vss
    xcn0     p 0.66  0.35  coarsen0 inn      tail     vdd
    xcn1     p 0.74  0.35  coarsen1 inn      tail     vdd
    xcn2     p 0.86  0.35  coarsen2 inn      tail     vdd
    xcn3     p 0.975 0.35  coarsen3 inn      tail     vdd
    xcn4     p 1.11  0.35  coarsen4 inn      tail     vdd
    xcn5     p 1.285 0.35  coarsen5 inn      tail     vdd
    xcn6     p 1.49  0.35  coarsen6 inn      tail     vdd
    xscn0    n 0.45  0.13  intn     cn0      coarsen0 vss
    xscn1    n 0.55  0.13  intn     cn1      coarsen1 vss
    xscn2    n 0.65  0.13  intn     cn2      coarsen2 vss
    xscn3    n 0.75  0.13  intn     cn3      coarsen3 vss
    xscn4    n 0.85  0.13  intn     cn4      coarsen4 vss
    xscn5    n 0.95  0.13  intn     cn5      coarsen5 vss
    xscn6    n 1.05  0.13  intn     cn6      coarsen6 vss
    xbcp0    n 0.45  0.13  intn     cp0      loadcp0  vss
    xbcp1    n 0.55  0.13  intn     cp1      loadcp1  vss
    xbcp2    n 0.65  0.13  intn     cp2      loadcp2  vss
    xbcp3    n 0.75  0.13  intn     cp3      loadcp3  vss
    xbcp4    n 0.85  0.13  intn     cp4      loadcp4  vss
    xbcp5    n 0.95  0.13  intn     cp5      loadcp5  vss
    xbcp6    n 1.05  0.13  intn     cp6      loadcp6  vss
    xlcp0    p 0.66  0.35  loadcp0  vdd      vdd      vdd
    xlcp1    p 0.74  0.35  loadcp1  vdd      vdd      vdd
    xlcp2    p 0.86  0.35  loadcp2  vdd      vdd      vdd
    xlcp3    p 0.975 0.35  loadcp3  vdd      vdd      vdd
    xlcp4    p 1.11  0.35  loadcp4  vdd      vdd      vdd
    xlcp5    p 1.285 0.35  loadcp5  vdd      vdd      vdd
    xlcp6    p 1.49  0.35  loadcp6  vdd      vdd      vdd
    xbcn0    n 0.45  0.13  intp     cn0      loadcn0  vss
    xbcn1    n 0.55  0.13  intp     cn1      loadcn1  vss
    xbcn2    n 0.65  0.13  intp     cn2      loadcn2  vss
    xbcn3    n 0.75  0.13  intp     cn3      loadcn3  vss
    xbcn4    n 0.85  0.13  intp     cn4      loadcn4  vss
    xbcn5    n 0.95  0.13  intp     cn5      loadcn5  vss
    xbcn6    n 1.05  0.13  intp     cn6      loadcn6  vss
    xlcn0    p 0.66  0.35  loadcn0  vdd      vdd      vdd
    xlcn1    p 0.74  0.35  loadcn1  vdd      vdd      vdd
    xlcn2    p 0.86  0.35  loadcn2  vdd      vdd      vdd
    xlcn3    p 0.975 0.35  loadcn3  vdd      vdd      vdd
    xlcn4    p 1.11  0.35  loadcn4  vdd      vdd      vdd
    xlcn5    p 1.285 0.35  loadcn5  vdd      vdd      vdd
    xlcn6    p 1.49  0.35  loadcn6  vdd      vdd      vdd
    xfp0a    p 0.3   3     finep0   inp      tail     vdd
    xfp1a    p 0.3   3     finep1   inp      tail     vdd
    xfp1b    p 0.3   3     finep1   inp      tail     vdd
    xfp2a    p 0.3   3     finep2   inp      tail     vdd
    xfp2b    p 0.3   3     finep2   inp      tail     vdd
    xfp2c    p 0.3   3     finep2   inp      tail     vdd
    xfp2d    p 0.3   3     finep2   inp      tail     vdd
    xsfp0    n 0.3   0.13  intp     fp0      finep0   vss
    xsfp1    n 0.6   0.13  intp     fp1      finep1   vss
    xsfp2    n 1.2   0.13  intp     fp2      finep2   vss
    xfn0a    p 0.3   3     finen0   inn      tail     vdd
    xfn1a    p 0.3   3     finen1   inn      tail     vdd
    xfn1b    p 0.3   3     finen1   inn      tail     vdd
    xfn2a    p 0.3   3     finen2   inn      tail     vdd
    xfn2b    p 0.3   3     finen2   inn      tail     vdd
    xfn2c    p 0.3   3     finen2   inn      tail     vdd
    xfn2d    p 0.3   3     finen2   inn      tail     vdd
    xsfn0    n 0.3   0.13  intn     fn0      finen0   vss
    xsfn1    n 0.6   0.13  intn     fn1      finen1   vss
    xsfn2    n 1.2   0.13  intn     fn2      finen2   vss
    xbfp0    n 0.3   0.13  intn     fp0      loadfp0  vss
    xbfp1    n 0.6   0.13  intn     fp1      loadfp1  vss
    xbfp2    n 1.2   0.13  intn     fp2      loadfp2  vss
    xlfp0a   p 0.3   1.85  loadfp0  inn      loadfp0  vdd
    xlfp1a   p 0.3   1.85  loadfp1  inn      loadfp1  vdd
    xlfp1b   p 0.3   1.85  loadfp1  inn      loadfp1  vdd
    xlfp2a   p 0.3   1.85  loadfp2  inn      loadfp2  vdd
    xlfp2b   p 0.3   1.85  loadfp2  inn      loadfp2  vdd
    xlfp2c   p 0.3   1.85  loadfp2  inn      loadfp2  vdd
    xlfp2d   p 0.3   1.85  loadfp2  inn      loadfp2  vdd
    xbfn0    n 0.3   0.13  intp     fn0      loadfn0  vss
    xbfn1    n 0.6   0.13  intp     fn1      loadfn1  vss
    xbfn2    n 1.2   0.13  intp     fn2      loadfn2  vss
    xlfn0a   p 0.3   1.85  loadfn0  inp      loadfn0  vdd
    xlfn1a   p 0.3   1.85  loadfn1  inp      loadfn1  vdd
    xlfn1b   p 0.3   1.85  loadfn1  inp      loadfn1  vdd
    xlfn2a   p 0.3   1.85  loadfn2  inp      loadfn2  vdd
    xlfn2b   p 0.3   1.85  loadfn2  inp      loadfn2  vdd
    xlfn2c   p 0.3   1.85  loadfn2  inp      loadfn2  vdd
    xlfn2d   p 0.3   1.85  loadfn2  inp      loadfn2  vdd
}

set ports {inp inn clk outp outn cp0 cp1 cp2 cp3 cp4 cp5 cp6 cn0 cn1 cn2 cn3 cn4 cn5 cn6
    fp0 fp1 fp2 fn0 fn1 fn2 vdd vss}

set out_dir build/layout

# Grid and rules (um)
set grid 0.005
set device_gap 0.25
set well_gap 1.4
set track_pitch 0.42
set zone_clearance 0.35
set zone_minimum 0.7

proc on_grid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc draw {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
    paint $layer
}

foreach {name type w l d g s b} $devices {
    set device($name) [list $type $w $l $d $g $s $b]
}

# Pair each device with its mirror image
# Each balance copy faces the device it balances, and each half of the input
# pair faces its other half.
set latch_partners {
    xcrossp xcrossn xholdp xholdn xreslp xresln xresip xresin xsensepp xsensenp
    xsensepn xsensenn xoutpp1 xoutnp1 xoutpp2 xoutnp2 xoutpn1 xoutnn1 xoutpn2 xoutnn2
    xtail/1 xtail/2 xclkp/1 xclkp/2 xclkn/1 xclkn/2
    xinp/1 xinp/2 xinn/1 xinn/2 xinp/3 xinp/4 xinn/3 xinn/4
}
proc partner {slot} {
    global latch_partners
    if {[regexp {^(space|gap)} $slot]} { return $slot }
    if {[regexp {^(.*)@$} $slot -> base]} { return [partner $base]@ }
    set index [lsearch -exact $latch_partners $slot]
    if {$index >= 0} { return [lindex $latch_partners [expr {$index ^ 1}]] }
    foreach {pattern image} {
        {^xc([pn]\d)(/\d)$} xlc  {^xlc([pn]\d)(/\d)$} xc
        {^xsc([pn]\d)(/\d)?$} xbc    {^xbc([pn]\d)(/\d)?$} xsc
        {^xsf([pn]\d)(/\d)?$} xbf    {^xbf([pn]\d)(/\d)?$} xsf
        {^xf([pn]\d[a-d])()$} xlf {^xlf([pn]\d[a-d])()$} xf
    } {
        if {[regexp $pattern $slot -> core part]} { return $image$core$part }
    }
    return $slot
}

# Build a row from its left half and middle
# The right half is the mirror image, and a shift moves both halves apart.
proc add_row {name left centre {shift 0}} {
    global rows row_left row_shift
    set right {}
    foreach slot [lreverse $left] { lappend right [partner $slot] }
    lappend rows $name [concat $left $centre $right]
    set row_left($name) $left
    set row_shift($name) $shift
}

# Lay out the coarse rows, one step a row
# The halves of the p and n trim devices and their balance copies sit around
# the four enable switches, so that each trim drain is a short track across
# the row. The two switches of a side face their drains to each other. Rows
# alternate in orientation, so that two rows share the tracks between them.
set middle space:0.3
set rows {}
foreach k {6 5 4 3 2 1 0} {
    add_row coarse$k [list ptap ntap xlcp$k/2 xcn$k/1 xlcn$k/2 xcp$k/1 xbcn$k xscp$k@] $middle
}

# Lay out the fine rows
# Units and gate-capacitor copies sit two a side, with the inp gates on the
# inner left and the outer right places of every row.
add_row fine_0 {ptap ntap xfn0a xfp0a xbfn0 xsfp0@} $middle
add_row fine_p2a {ptap ntap xlfp2b xfp2a xsfp2/1 xsfp2/2@} $middle
add_row fine_p2c {ptap ntap xlfp2d xfp2c space=xsfp2/1 space=xsfp2/2} $middle
add_row fine_n2a {ptap ntap xfn2a xlfn2b xbfn2/1 xbfn2/2@} $middle
add_row fine_n2c {ptap ntap xfn2c xlfn2d space=xbfn2/1 space=xbfn2/2} $middle
add_row fine_p1 {ptap ntap xlfp1b xfp1a xbfn1 xsfp1@} $middle
add_row fine_n1 {ptap ntap xfn1a xlfn1b space=xbfn1 space=xsfp1} $middle

# Lay out the input pair, ABBA across two rows
# Both rows face their drains outwards and face up, so that intp takes in one
# row the places of intn in the other, and the two rows drain into
# different zones.
add_row pair_a {ntap dummy xinp/1 xinn/1} gap:0.3
add_row pair_b {ntap xtail/1 dummy xinn/3 xinp/3} gap:0.3
set turned {pair_b up}

# Lay out the latch
# The cross-coupled pair and the reset switches of the integration nodes sit
# with their stripe on that node right under its trunk.
add_row latch_p {ntap xsensepp xcrossp@} {ntap:tail} 0.5
add_row latch_n {ptap xsensepn xreslp xholdp xresip} {ptap} 0.16

# Lay out the output latch
# Each gate sits on the side of the sense inverter that drives it.
add_row out_n {ptap xclkn/1 xoutnn1@ xoutnn2@} {ptap}
add_row out_p {ntap xclkp/1 xoutnp1 xoutnp2@} {ntap}

# Count the parts of each split device
foreach {row slots} $rows {
    foreach slot $slots {
        if {[regexp {^(x[a-z0-9]+)/[0-9]+@?$} $slot -> base]} { incr parts($base) }
    }
}

# Look up the type, size and nets of a device slot
proc part_size {slot} {
    global device parts
    set slot [string trimright $slot @]
    if {$slot eq "dummy"} {
        lassign $device(xinp) type w l
        return [list $type [format %.3f [expr {double($w) / $parts(xinp)}]] $l vdd vdd vdd vdd]
    }
    regexp {^(x[a-z0-9]+)(/([0-9]+))?$} $slot -> base - index
    lassign $device($base) type w l d g s b
    if {[info exists parts($base)]} {
        # Parts are drawn on the 10 nm grid, because the generator rounds a
        # finer width. The first parts take any spare 10 nm step.
        set n $parts($base)
        set steps [expr {int($w / 0.01 + 1e-6)}]
        set w [expr {($steps / $n + ($index <= $steps % $n)) * 0.01}]
    }
    return [list $type [format %.3f $w] $l $d $g $s $b]
}

# Read the rectangles of a saved cell, in um
proc read_mag {file} {
    set shapes {}
    set layer ""
    set fh [open $file]
    foreach line [split [read $fh] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend shapes $layer [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]
        }
    }
    close $fh
    return $shapes
}

# Bound the shapes of some layers
proc bounds {shapes layers {test {}}} {
    set box {}
    foreach {layer x1 y1 x2 y2} $shapes {
        if {[lsearch -exact $layers $layer] < 0} continue
        if {$test ne "" && ![apply [list {x1 y1 x2 y2} $test] $x1 $y1 $x2 $y2]} continue
        if {$box eq ""} {
            set box [list $x1 $y1 $x2 $y2]
        } else {
            lassign $box a b c d
            set box [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
        }
    }
    return $box
}

# Draw a device with the kit generator
# The gate contact sits on the gate side of the row, further from the gate
# than the kit's default, whose metal comes within 0.18 um of a narrow
# device's stripe metal.
proc device_cell {type w l orient} {
    global cells out_dir
    set key $type/$w/$l/$orient
    if {[info exists cells($key)]} { return $cells($key) }
    set model [expr {$type eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set top [expr {$orient eq "up"}]
    set contact 0.40
    # shorten the contact of a long gate
    set short [expr {$l >= 1.8 ? {polycov 30 viagate 30 full_metal 0} : {}}]
    set cell [magic::gencell_makecell sg13g2::$model w $w l $l nf 1 m 1 guard 0 \
        topc $top botc [expr {!$top}] gate_to_polycont $contact doports 0 {*}$short]
    load $cell
    save $out_dir/$cell.mag

    # read back its outline, stripes, gate and well
    set shapes [read_mag $out_dir/$cell.mag]
    set outline [bounds $shapes {pdiff ndiff pdiffc ndiffc pmos nmos poly polycont metal1 via1 metal2}]
    set diff [bounds $shapes {pdiff ndiff pdiffc ndiffc pmos nmos}]
    lassign $diff - dy1 - dy2
    set left [bounds $shapes {metal2} "expr {\$x2 < 0 && \$y1 >= $dy1 - 0.1 && \$y2 <= $dy2 + 0.1}"]
    set right [bounds $shapes {metal2} "expr {\$x1 > 0 && \$y1 >= $dy1 - 0.1 && \$y2 <= $dy2 + 0.1}"]
    set gate [bounds $shapes {metal2} "expr {\$y1 >= $dy2 || \$y2 <= $dy1}"]
    set left1 [bounds $shapes {metal1} "expr {\$x2 <= [lindex $left 2] + 0.1 && \$y1 >= $dy1 - 0.15 && \$y2 <= $dy2 + 0.15}"]
    set right1 [bounds $shapes {metal1} "expr {\$x1 >= [lindex $right 0] - 0.1 && \$y1 >= $dy1 - 0.15 && \$y2 <= $dy2 + 0.15}"]
    set gate1 [bounds $shapes {metal1} "expr {\$y1 >= $dy2 || \$y2 <= $dy1}"]
    set well [bounds $shapes {nwell}]
    set cells($key) [list $cell $outline $diff $left $right $gate $left1 $right1 $gate1 $well]
    return $cells($key)
}

# Classify a slot
# A space stands for a switch that the row does without, and a gap sits
# inside a well.
proc slot_kind {slot} {
    if {[regexp {^([np])tap} $slot -> type]} { return ${type}tap }
    if {[string match space* $slot]} { return space }
    if {[string match gap* $slot]} { return gap }
    return [lindex [part_size $slot] 0]
}

# Find the bulk net under a slot
proc slot_well {slot} {
    if {[regexp {^ntap(:(\w+))?$} $slot -> - net]} { return [expr {$net eq "" ? "vdd" : $net}] }
    if {[slot_kind $slot] ne "p"} { return "" }
    return [lindex [part_size $slot] 6]
}

proc centre {box} { expr {([lindex $box 0] + [lindex $box 2]) / 2.0} }

# Measure a slot
proc slot_width {slot orient} {
    if {[string match ?tap* $slot]} { return 1.0 }
    if {[regexp {^(space|gap):(.*)$} $slot -> - width]} { return $width }
    if {[regexp {^space=(.*)$} $slot -> image]} { return [slot_width $image $orient] }
    lassign [part_size $slot] type w l
    lassign [device_cell $type $w $l $orient] - outline
    return [expr {[lindex $outline 2] - [lindex $outline 0]}]
}

# Draw every device cell first
# Drawing a cell makes it the edit cell, so none may be drawn once the top
# cell is open.
file delete -force $out_dir
file mkdir $out_dir
puts "comparator: drawing the device cells"
set row_names {}
foreach {row slots} $rows {
    set orient($row) [expr {[llength $row_names] % 2 ? "down" : "up"}]
    if {[dict exists $turned $row]} { set orient($row) [dict get $turned $row] }
    lappend row_names $row
    foreach slot $slots {
        slot_width $slot $orient($row)
        slot_width [partner $slot] $orient($row)
    }
}

# Measure the bar of a fine gate capacitor
lassign $device(xlfp0a) type w l
lassign [device_cell $type $w $l up] - - - left right
set fine_bar [expr {[lindex $right 2] - [lindex $left 0]}]

puts "comparator: placing [llength [array names cells]] device cells in [llength $row_names] rows"
addpath $out_dir
load comparator
units microns
snap internal
box values 0 0 0 0

# Choose the gap between two slots
proc gap_between {a b} {
    global device_gap well_gap
    if {[slot_kind $a] eq "gap" || [slot_kind $b] eq "gap"} { return $device_gap }
    set wa [slot_well $a]
    set wb [slot_well $b]
    if {$wa ne "" && $wb ne ""} { return [expr {$wa eq $wb ? $device_gap : $well_gap}] }
    if {($wa ne "") != ($wb ne "")} { return 0.75 }
    return $device_gap
}

# Place the slots from the middle outwards
# Rows with the same middle line up. The taps at the row ends then move out to
# one edge for all rows, so that the supply trunks meet them.
set edge 0
foreach row $row_names {
    set slots [dict get $rows $row]
    set sides [llength $row_left($row)]
    set middle_slots [lrange $slots $sides end-$sides]
    set width 0
    set previous ""
    foreach slot $middle_slots {
        if {$previous ne ""} { set width [expr {$width + [gap_between $previous $slot]}] }
        set width [expr {$width + [slot_width $slot $orient($row)]}]
        set previous $slot
    }
    set x [expr {-$width / 2.0 - $row_shift($row)}]
    set left {}
    set inner [expr {[llength $middle_slots] ? [lindex $middle_slots 0] : ""}]
    foreach slot [lreverse $row_left($row)] {
        if {$inner ne ""} { set x [expr {$x - [gap_between $slot $inner]}] }
        # keep each slot as wide as its mirror image
        set w [expr {max([slot_width $slot $orient($row)], [slot_width [partner $slot] $orient($row)])}]
        lappend left [list $slot [expr {$x - $w / 2.0}]]
        set x [expr {$x - $w}]
        set inner $slot
    }
    set x [expr {-$width / 2.0}]
    set centred {}
    set previous ""
    foreach slot $middle_slots {
        if {$previous ne ""} { set x [expr {$x + [gap_between $previous $slot]}] }
        set w [slot_width $slot $orient($row)]
        lappend centred [list $slot [expr {$x + $w / 2.0}]]
        set x [expr {$x + $w}]
        set previous $slot
    }
    set left [lreverse $left]
    set right [lmap item [lreverse $left] { list [partner [lindex $item 0]] [expr {-[lindex $item 1]}] }]
    set placed($row) [concat $left $centred $right]
    set taps($row) 0
    while {[string match ?tap* [lindex $left $taps($row) 0]]} { incr taps($row) }
    if {$taps($row)} { set edge [expr {max($edge, -[lindex $left [expr {$taps($row) - 1}] 1])}] }
}
foreach row $row_names {
    if {!$taps($row)} continue
    set shift [expr {-$edge - [lindex $placed($row) [expr {$taps($row) - 1}] 1]}]
    for {set i 0} {$i < $taps($row)} {incr i} {
        lset placed($row) $i 1 [expr {[lindex $placed($row) $i 1] + $shift}]
        lset placed($row) end-$i 1 [expr {[lindex $placed($row) end-$i 1] - $shift}]
    }
}
set outer_edge [expr {$edge + 1.75}]

# Shift a box
proc moved {box dx dy} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

# Track the groups of joined terminals
proc group_of {group} {
    global merged
    while {[info exists merged($group)]} { set group $merged($group) }
    return $group
}
proc merge_groups {a b} {
    global merged
    set a [group_of $a]
    set b [group_of $b]
    if {$a ne $b} { set merged($b) $a }
}

# Place a device cell
# Each terminal records the span of its metal2, for a via stack from a trunk
# above it, and its group: terminals that metal1 already joins share one.
proc place_cell {row type w l x left_net gate_net right_net bulk} {
    global orient row_cells row_terms row_boxes row_wells row_stripes group_count fine_bar
    set up [expr {$orient($row) eq "up"}]
    lassign [device_cell $type $w $l $orient($row)] cell outline diff left right gate left1 right1 gate1 well
    set origin [expr {$x - [centre $diff]}]
    set lift [expr {$up ? -[lindex $diff 3] : -[lindex $diff 1]}]
    lappend row_cells($row) [list $cell $origin $lift]
    lappend row_boxes($row) outline {*}[moved $outline $origin $lift]
    set diff_side [expr {$up ? "bottom" : "top"}]
    set gate_side [expr {$up ? "top" : "bottom"}]
    set tied [incr group_count]
    lassign [moved $gate1 $origin $lift] gx1 gy1 gx2 gy2
    foreach stripe [list $left $right] stripe1 [list $left1 $right1] net [list $left_net $right_net] {
        lassign [moved $stripe $origin $lift] x1 y1 x2 y2
        set group [expr {$net eq $gate_net ? $tied : [incr group_count]}]
        lappend row_terms($row) [list $diff_side $net [expr {($x1 + $x2) / 2.0}] $x1 $x2 [expr {$up ? $y1 : $y2}] \
            diff $group $x1 $y1 $x2 $y2]

        # lengthen a small stripe to the metal1 minimum area, away from the gate
        lassign [moved $stripe1 $origin $lift] x1 y1 x2 y2
        set short [expr {0.09 / ($x2 - $x1) - ($y2 - $y1)}]
        if {$short > 0} {
            set short [expr {$short + 0.01}]
            if {$up} { set y1 [expr {$y1 - $short}] } else { set y2 [expr {$y2 + $short}] }
            lappend row_boxes($row) metal1 $x1 $y1 $x2 $y2
        }
        lappend row_stripes($row) [list $net $x1 $y1 $x2 $y2]

        # tie the gate to a stripe of its net
        if {$net eq $gate_net} {
            lappend row_boxes($row) metal1 $x1 [expr {min($y1, $gy1)}] $x2 [expr {max($y2, $gy2)}]
            lappend row_boxes($row) metal1 [expr {min($x1, $gx1)}] $gy1 [expr {max($x2, $gx2)}] $gy2
        }
    }

    # Join the stripes of a gate capacitor
    # The metal2 bar runs just beyond the diffusion, clear of the gate. The fine
    # unit that the capacitor balances carries a bar of the same length on its
    # drain, so that the two nodes see the same metal.
    lassign [moved $left $origin $lift] ax1 ay1 ax2 ay2
    lassign [moved $right $origin $lift] bx1 by1 bx2 by2
    if {$up} {
        set bar_y2 [expr {min($ay1, $by1) + 0.05}]
        set bar_y1 [expr {$bar_y2 - 0.3}]
    } else {
        set bar_y1 [expr {max($ay2, $by2) - 0.05}]
        set bar_y2 [expr {$bar_y1 + 0.3}]
    }
    if {$left_net eq $right_net} {
        lappend row_boxes($row) metal2 $ax1 $bar_y1 $bx2 $bar_y2
        set terms [lrange $row_terms($row) end-1 end]
        merge_groups [lindex $terms 0 7] [lindex $terms 1 7]
    } elseif {$type eq "p" && [regexp {^fine[pn][0-9]$} $left_net]} {
        lappend row_boxes($row) metal2 $ax1 $bar_y1 [expr {$ax1 + $fine_bar}] $bar_y2
    } elseif {$type eq "p" && [regexp {^fine[pn][0-9]$} $right_net]} {
        lappend row_boxes($row) metal2 [expr {$bx2 - $fine_bar}] $bar_y1 $bx2 $bar_y2
    }
    lassign [moved $gate $origin $lift] x1 y1 x2 y2
    lappend row_terms($row) [list $gate_side $gate_net [expr {($x1 + $x2) / 2.0}] $x1 $x2 \
        [expr {$up ? $y2 : $y1}] gate $tied $gx1 $gy1 $gx2 $gy2]
    if {$type eq "p"} { lappend row_wells($row) [list $bulk {*}[moved $well $origin $lift]] }
}

# Draw a tap and its terminal
proc place_tap {row x type net} {
    global orient row_terms row_boxes row_wells group_count
    set up [expr {$orient($row) eq "up"}]
    set sign [expr {$up ? -1 : 1}]
    set diff [expr {$type eq "n" ? "nsd" : "psd"}]
    set contact [expr {$type eq "n" ? "nsc" : "psc"}]
    foreach {layer half y1 y2} [list $diff 0.5 0 0.42 $contact 0.4 0.13 0.29 metal1 0.45 0.06 0.36 \
            via1 0.1 0.11 0.31 metal2 0.1 0.06 0.36] {
        lappend row_boxes($row) $layer [expr {$x - $half}] [expr {$sign * $y1}] [expr {$x + $half}] [expr {$sign * $y2}]
    }
    lappend row_terms($row) [list [expr {$up ? "bottom" : "top"}] $net $x [expr {$x - 0.1}] [expr {$x + 0.1}] \
        [expr {$sign * 0.36}] tap [incr group_count] [expr {$x - 0.45}] [expr {$sign * 0.06}] \
        [expr {$x + 0.45}] [expr {$sign * 0.36}]]
    if {$type eq "n"} {
        lappend row_wells($row) [list $net [expr {$x - 0.75}] [expr {$up ? -0.73 : -0.31}] \
            [expr {$x + 0.75}] [expr {$up ? 0.31 : 0.73}]]
    }
}

# Build the rows
# Devices face their drain to the middle, except those marked @ and those in
# the rows listed here.
set drain_out {pair_a pair_b}
set group_count 0
foreach row $row_names {
    set row_cells($row) {}
    set row_terms($row) {}
    set row_boxes($row) {}
    set row_wells($row) {}
    set row_stripes($row) {}
    foreach item $placed($row) {
        lassign $item slot x
        if {[string match space* $slot] || [string match gap* $slot]} continue
        if {[regexp {^([np])tap(:(\w+))?$} $slot -> type - net]} {
            if {$net eq ""} { set net [expr {$type eq "n" ? "vdd" : "vss"}] }
            place_tap $row $x $type $net
            continue
        }
        lassign [part_size $slot] type w l d g s b
        set inwards [expr {[lsearch -exact $drain_out $row] < 0 && ![string match *@ $slot]}]
        if {($x < 0) == $inwards} {
            place_cell $row $type $w $l $x $s $g $d $b
        } else {
            place_cell $row $type $w $l $x $d $g $s $b
        }
    }
}

set bars {}

# Join neighbouring pads of one net
# Gates get a metal1 bar, facing stripes a metal2 bridge, and a tap a metal1
# bridge to the stripe beside it.
foreach row $row_names {
    set gates [lsort -real -index 2 [lsearch -all -inline -index 6 $row_terms($row) gate]]
    foreach a [lrange $gates 0 end-1] b [lrange $gates 1 end] {
        lassign $a - anet ax - - - - agroup ax1 ay1 ax2 ay2
        lassign $b - bnet bx - - - - bgroup bx1 by1 bx2 by2
        if {$anet ne $bnet || $bx - $ax > 2.5} continue
        lappend row_boxes($row) metal1 $ax2 [expr {max($ay1, $by1)}] $bx1 [expr {min($ay2, $by2)}]
        merge_groups $agroup $bgroup
        lappend bars $anet $row [expr {($ax + $bx) / 2.0}] [expr {($ay1 + $ay2) / 2.0}]
    }
    set stripes [lsort -real -index 2 [lsearch -all -inline -index 6 $row_terms($row) diff]]
    foreach a [lrange $stripes 0 end-1] b [lrange $stripes 1 end] {
        lassign $a - anet ax - - - - agroup ax1 ay1 ax2 ay2
        lassign $b - bnet bx - - - - bgroup bx1 by1 bx2 by2
        if {$anet ne $bnet || $bx - $ax > 0.6 || $bx - $ax < 0.05 || $anet eq "tail"} continue
        lappend row_boxes($row) metal2 $ax2 [expr {max($ay1, $by1)}] $bx1 [expr {min($ay2, $by2)}]
        merge_groups $agroup $bgroup
    }
    foreach tap [lsearch -all -inline -index 6 $row_terms($row) tap] {
        lassign $tap - net tx - - - - tgroup mx1 my1 mx2 my2
        foreach term [lsearch -all -inline -index 6 $row_terms($row) diff] {
            lassign $term - snet sx - - - - sgroup
            if {$snet ne $net || abs($sx - $tx) > 1.1} continue
            foreach stripe $row_stripes($row) {
                lassign $stripe stnet x1 y1 x2 y2
                if {$stnet ne $net || abs(($x1 + $x2) / 2.0 - $sx) > 0.01} continue
                lappend row_boxes($row) metal1 [expr {min($mx2, $x1)}] $my1 [expr {max($mx1, $x2)}] $my2
                merge_groups $tgroup $sgroup
            }
        }
    }
}

# Run the tail as a metal1 bus in each row
# The bus lies beyond the stripes on the diffusion side, with a via stack in
# the middle up to its trunk. It keeps more than the minimum space from the
# stripe ends, because it passes the end of every trim drain.
set bus_gap 0.4
foreach row $row_names {
    set tails [lsearch -all -inline -index 0 $row_stripes($row) tail]
    if {![llength $tails]} continue
    set up [expr {$orient($row) eq "up"}]
    set level [expr {$up ? 1e9 : -1e9}]
    foreach stripe $row_stripes($row) {
        lassign $stripe - x1 y1 x2 y2
        set level [expr {$up ? min($level, $y1) : max($level, $y2)}]
    }
    foreach {layer x1 y1 x2 y2} $row_boxes($row) {
        if {$layer ne "metal1"} continue
        set level [expr {$up ? min($level, $y1) : max($level, $y2)}]
    }
    set near [expr {$up ? $level - $bus_gap : $level + $bus_gap}]
    set far [expr {$up ? $near - 0.2 : $near + 0.2}]
    set xs [concat 0.0 [lmap stripe $tails { centre [lrange $stripe 1 end] }]]
    lappend row_boxes($row) metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {min($near, $far)}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {max($near, $far)}]
    foreach stripe $tails {
        lassign $stripe - x1 y1 x2 y2
        lappend row_boxes($row) metal1 $x1 [expr {$up ? $near : $y2}] $x2 [expr {$up ? $y1 : $near}]
    }
    set bus [incr group_count]
    foreach term $row_terms($row) {
        if {[lindex $term 1] eq "tail"} { merge_groups $bus [lindex $term 7] }
    }
    lappend row_terms($row) [list [expr {$up ? "bottom" : "top"}] tail 0.0 -0.1 0.1 $far bus $bus]
}

# Measure the row extents
foreach row $row_names {
    set top -1e9
    set bottom 1e9
    foreach {layer x1 y1 x2 y2} $row_boxes($row) {
        set top [expr {max($top, $y2)}]
        set bottom [expr {min($bottom, $y1)}]
    }
    set extent($row) [list $top $bottom]
}

# Gather terminals into zones
# Zone i lies above row i, and the last zone below the last row.
set zone_count [expr {[llength $row_names] + 1}]
set zone_terms {}
set index 0
foreach row $row_names {
    foreach term $row_terms($row) {
        lassign $term side net x x1 x2 y kind group bx1 by1 bx2 by2
        set zone [expr {$side eq "top" ? $index : $index + 1}]
        set area [expr {$kind eq "diff" ? ($bx2 - $bx1) * ($by2 - $by1) : ($kind eq "gate" ? ($x2 - $x1) * 0.29 : 0)}]
        set entry [list $x $y $row $x1 $x2 $kind $group $area]
        set terms [expr {[dict exists $zone_terms $zone $net] ? [dict get $zone_terms $zone $net] : {}}]
        if {[lsearch -exact $terms $entry] < 0} { dict set zone_terms $zone $net [concat $terms [list $entry]] }
    }
    incr index
}

# Look up a slot's place and a row's index
proc slot_x {row slot} {
    global placed
    foreach item $placed($row) {
        if {[lindex $item 0] eq $slot} { return [lindex $item 1] }
    }
    error "no slot $slot in row $row"
}
proc row_index {row} {
    global row_names
    return [lsearch -exact $row_names $row]
}

# List the nets that are their own mirror image
set common_nets {reset clk vss vdd tail}

# List the mirror images of nets
set mirror_pairs {inp inn intp intn latchp latchn latchpb latchnb outp outn stackp stackn}
foreach k {0 1 2 3 4 5 6} { lappend mirror_pairs coarsep$k loadcp$k coarsen$k loadcn$k }
foreach k {0 1 2} { lappend mirror_pairs finep$k loadfp$k finen$k loadfn$k }
set mirror {}
foreach {a b} $mirror_pairs { dict set mirror $a $b; dict set mirror $b $a }
proc image_of {net} {
    global mirror
    expr {[dict exists $mirror $net] ? [dict get $mirror $net] : ""}
}

# Set the input trunks
# Trunks are given by net, layer, x, and first and last zone. The input
# trunks run on metal5, right over the trim gates, so that each gate meets
# its trunk through a via stack. The coarse and fine trunks meet in the zone
# between them, and those of the two halves in the zone above the pair.
proc zone_range {first last} {
    list [row_index $first] [expr {[row_index $last] + 1}]
}
set trunks {}
set joins {}
foreach {net coarse_slot fine_x} [list \
        inp xcp6/1 [slot_x fine_p2a xfp2a] inp xcp6/2 [slot_x fine_p2a xfp2b] \
        inn xcn6/1 [expr {-[slot_x fine_p2a xfp2b]}] inn xcn6/2 [expr {-[slot_x fine_p2a xfp2a]}]] {
    set x_coarse [slot_x coarse6 $coarse_slot]
    # run a coarse trunk on over fine gates within reach
    if {abs($x_coarse - $fine_x) < 0.3} {
        lappend trunks [list $net metal5 $x_coarse {*}[zone_range coarse6 pair_b]]
        continue
    }
    lappend trunks [list $net metal5 $x_coarse {*}[zone_range coarse6 coarse0]]
    lappend trunks [list $net metal5 $fine_x {*}[zone_range fine_0 pair_b]]
    lappend joins [list $net [row_index fine_0] $x_coarse $fine_x]
}

# join the two halves
set zone [row_index pair_a]
foreach net {inp inn} {
    set xs {}
    foreach trunk $trunks {
        lassign $trunk tnet - x z1 z2
        if {$tnet eq $net && $z1 <= $zone && $zone <= $z2} { lappend xs $x }
    }
    lappend joins [list $net $zone {*}$xs]
}

# Run the integration nodes down the switches
set last_zone [llength $row_names]
set x_int [tcl::mathfunc::max {*}[lmap term [lsearch -all -inline -index 1 $row_terms(coarse6) intp] { lindex $term 2 }]]
lappend trunks [list intp metal4 $x_int 0 $last_zone]
lappend trunks [list intn metal4 [expr {-$x_int}] 0 $last_zone]

# Set the supply trunks
# vdd runs over the end taps and over the balance copies of the coarse rows,
# whose gates are tied to their sources, and joins above the first row.
set vdd_xs [list [expr {-$edge}] $edge]
lappend trunks [list vdd metal4 [expr {-$edge}] 0 $last_zone] [list vdd metal4 $edge 0 $last_zone]
foreach slot {xlcn6/2 xlcp6/2 xlcn6/1 xlcp6/1} {
    lappend trunks [list vdd metal4 [slot_x coarse6 $slot] {*}[zone_range coarse6 coarse0]]
    lappend vdd_xs [slot_x coarse6 $slot]
}
lappend joins [list vdd 0 {*}$vdd_xs]

# Tie the trim rows to the substrate
# Their switches are too far from the latch taps, so the rows end in substrate
# taps under trunks of their own.
lappend trunks [list vss metal4 [expr {-$outer_edge}] 0 $last_zone] [list vss metal4 $outer_edge 0 $last_zone]

# Run the tail on the centre line
lappend trunks [list tail metal5 0.0 0 $last_zone]

# Connect the terminals under trunks
# A terminal right under a trunk of its net meets it through a via stack. Of
# a group that metal1 already joins, no terminal is routed once one meets a
# trunk, and only the one nearest the middle otherwise.
set stacks {}
set dead_ends {}
set connected {}
set stacked {}
dict for {zone nets} $zone_terms {
    dict for {net terms} $nets {
        foreach term $terms {
            lassign $term x y row x1 x2 kind group area
            foreach trunk $trunks {
                lassign $trunk tnet layer tx z1 z2
                if {$tnet ne $net || $zone < $z1 || $zone > $z2} continue
                if {$tx < $x1 + 0.095 || $tx > $x2 - 0.095} continue
                lappend stacks [list $zone $net $tx $y $row $layer $kind $area]
                dict set connected [group_of $group] 1
                dict set stacked [list $zone $term] 1
                break
            }
        }
    }
}
set kept {}
dict for {zone nets} $zone_terms {
    dict for {net terms} $nets {
        set rest {}
        foreach term [lsort -command {apply {{a b} {
                set d [expr {abs([lindex $a 0]) - abs([lindex $b 0])}]
                expr {$d < -0.001 ? -1 : ($d > 0.001 ? 1 : 0)}}}} $terms] {
            if {[dict exists $stacked [list $zone $term]]} continue
            lassign $term x y row x1 x2 kind group area
            set group [group_of $group]
            if {[dict exists $connected $group] || [dict exists $kept $group]} {
                lappend dead_ends [list $zone $x $y $row $kind $area]
                continue
            }
            dict set kept $group 1
            lappend rest $term
        }
        dict set zone_terms $zone $net $rest
    }
}

# Drop the track of a lone terminal
set fixed_nets [lsort -unique [lmap trunk $trunks { lindex $trunk 0 }]]
set terminal_count {}
dict for {zone nets} $zone_terms {
    dict for {net terms} $nets { dict incr terminal_count $net [llength $terms] }
}
dict for {zone nets} $zone_terms {
    dict for {net terms} $nets {
        if {[llength $terms] == 1 && [dict get $terminal_count $net] == 1 && [lsearch -exact $fixed_nets $net] < 0
                && [lsearch -exact -index 0 $joins $net] < 0} {
            lassign [lindex $terms 0] x y row - - kind - area
            lappend dead_ends [list $zone $x $y $row $kind $area]
            dict set zone_terms $zone $net {}
        }
    }
}

# Give the other nets a metal4 trunk
# A net that reaches more than one zone gets one, and a mirror pair gets two
# at mirrored places.
set zones_of {}
dict for {zone nets} $zone_terms {
    dict for {net terms} $nets {
        if {[llength $terms]} { dict lappend zones_of $net $zone }
    }
}
proc trunk_free {x z1 z2} {
    global trunks
    foreach trunk $trunks {
        lassign $trunk - - tx t1 t2
        if {$t1 <= $z2 && $z1 <= $t2 && abs($tx - $x) < 0.9} { return 0 }
    }
    return 1
}
dict for {net zones} $zones_of {
    if {[lsearch -exact $fixed_nets $net] >= 0 || [llength $zones] < 2} continue
    if {[lsearch -exact [lmap trunk $trunks { lindex $trunk 0 }] $net] >= 0} continue
    set image [image_of $net]
    set self [expr {[lsearch -exact $common_nets $net] >= 0}]
    set z1 [tcl::mathfunc::min {*}$zones]
    set z2 [tcl::mathfunc::max {*}$zones]
    set xs {}
    foreach zone $zones { foreach term [dict get $zone_terms $zone $net] { lappend xs [lindex $term 0] } }
    set xs [lsort -real $xs]
    set wanted [expr {$self ? 0.0 : [lindex $xs [expr {[llength $xs] / 2}]]}]
    set paired [expr {$self || ($image ne "" && [dict exists $zones_of $image])}]
    if {$paired && !$self} {
        lassign [list [tcl::mathfunc::min $z1 {*}[dict get $zones_of $image]] \
            [tcl::mathfunc::max $z2 {*}[dict get $zones_of $image]]] z1 z2
    }
    set chosen ""
    for {set step 0} {$step < 400} {incr step} {
        foreach x [list [expr {$wanted + $step * 0.05}] [expr {$wanted - $step * 0.05}]] {
            if {![trunk_free $x $z1 $z2]} continue
            if {$self && abs($x) < 0.001} { set chosen $x; break }
            if {$paired && (abs($x) < 0.3 || ![trunk_free [expr {-$x}] $z1 $z2])} continue
            set chosen $x
            break
        }
        if {$chosen ne ""} break
    }
    if {$chosen eq ""} { error "no room for a trunk of $net" }
    lappend trunks [list $net metal4 $chosen $z1 $z2]
    if {$paired && abs($chosen) > 0.001} {
        lappend trunks [list [expr {$self ? $net : $image}] metal4 [expr {-$chosen}] $z1 $z2]
    }
}

# Check that trunks of different nets keep apart
foreach a $trunks {
    foreach b $trunks {
        lassign $a anet alayer ax az1 az2
        lassign $b bnet blayer bx bz1 bz2
        if {$anet ne $bnet && $alayer eq $blayer && $az1 <= $bz2 && $bz1 <= $az2 && abs($ax - $bx) < 0.45} {
            error "trunks of $anet and $bnet on $alayer meet at x [format %.3f $ax]"
        }
    }
}

# Pack the tracks of one group
# A net and its mirror image share a track where their spans do not meet.
proc fits {occupied index x1 x2} {
    if {![dict exists $occupied $index]} { return 1 }
    foreach {a b} [dict get $occupied $index] {
        if {$x1 < $b + 0.3 && $a < $x2 + 0.3} { return 0 }
    }
    return 1
}
proc pack {spans} {
    set occupied {}
    set assigned {}
    set names [lsort -command [list apply {{spans a b} {
        set d [expr {[lindex [dict get $spans $a] 0] - [lindex [dict get $spans $b] 0]}]
        expr {$d < 0 ? -1 : ($d > 0 ? 1 : [string compare $a $b])}
    }} $spans] [dict keys $spans]]
    foreach net $names {
        if {[dict exists $assigned $net]} continue
        lassign [dict get $spans $net] x1 x2
        set image [image_of $net]
        if {$image eq "" || ![dict exists $spans $image]} {
            for {set i 0} {![fits $occupied $i $x1 $x2]} {incr i} {}
            dict set assigned $net $i
            dict lappend occupied $i $x1 $x2
            continue
        }
        lassign [dict get $spans $image] y1 y2
        set apart [expr {$x2 + 0.3 < $y1 || $y2 + 0.3 < $x1}]
        for {set i 0} {1} {incr i} {
            set j [expr {$apart ? $i : $i + 1}]
            if {[fits $occupied $i $x1 $x2] && [fits $occupied $j $y1 $y2]} break
        }
        dict set assigned $net $i
        dict set assigned $image $j
        dict lappend occupied $i $x1 $x2
        dict lappend occupied $j $y1 $y2
    }
    return $assigned
}

# Order the items of a zone
# Each net listed first in a pair of $before lies above the other.
proc order_items {items before} {
    set done {}
    set left $items
    while {[llength $left]} {
        set picked -1
        foreach item $left index [lsearch -all $left *] {
            set nets [concat {*}[lrange $item 1 end]]
            set blocked 0
            foreach rule $before {
                lassign $rule first second
                if {[lsearch -exact $nets $second] < 0 || [lsearch -exact $nets $first] >= 0} continue
                foreach other $left {
                    if {$other ne $item && [lsearch -exact [concat {*}[lrange $other 1 end]] $first] >= 0} { set blocked 1 }
                }
            }
            if {!$blocked} { set picked $index; break }
        }
        if {$picked < 0} {
            puts "comparator: no track order keeps the stubs of [lmap item $left { lrange $item 1 end }] apart"
            set picked 0
        }
        lappend done [lindex $left $picked]
        set left [lreplace $left $picked $picked]
    }
    return $done
}

# Set the guards around mirror pairs
# A mirror pair whose spans meet lies on neighbouring tracks between guard
# tracks of vdd, so that each net has the mirror image of the other's
# neighbours. A second pair without trunks may run under it in metal1.
proc balanced {net} { expr {[image_of $net] ne ""} }
set spaced_nets {latchp latchn intp intn inp inn}
set guard_x1 [expr {-$edge - 0.15}]
set guard_x2 [expr {$edge + 0.15}]
set guard_reach [list [expr {-$edge}] $edge]

# Pad the lighter net of a trim pair
# Lengths are in um and are added away from the middle. The nets of a pair
# differ in their stubs and stripes by up to half a femtofarad without them.
# They were set from the extracted core, and must be set again whenever the
# trim rows change.
set track_padding {
    finep1 1.2 finep2 1.6 finen0 0.4 finen1 1.5 finen2 1.6 loadcp0 1.9
}

# Assign the tracks of each zone
# The nets of the row above lie nearest that row, those of the row below
# nearest it, and nets of both rows between them.
set zone_tracks {}
for {set zone 0} {$zone < $zone_count} {incr zone} {
    set above [expr {$zone > 0 ? [lindex $row_names [expr {$zone - 1}]] : ""}]
    set spans {upper {} both {} lower {}}
    set reach {}
    set nets [expr {[dict exists $zone_terms $zone] ? [dict get $zone_terms $zone] : {}}]
    foreach join $joins {
        if {[lindex $join 1] == $zone && ![dict exists $nets [lindex $join 0]]} { dict set nets [lindex $join 0] {} }
    }
    dict for {net terms} $nets {
        set xs [lmap term $terms { lindex $term 0 }]
        set to {}
        foreach join $joins {
            lassign $join jnet jzone
            if {$jnet eq $net && $jzone == $zone} { lappend to {*}[lrange $join 2 end] }
        }
        if {[llength $xs] && ![llength $to] && [lsearch -exact $common_nets $net] >= 0} {
            # reach every trunk of a net that is its own image
            foreach trunk $trunks {
                lassign $trunk tnet layer tx z1 z2
                if {$tnet eq $net && $zone >= $z1 && $zone <= $z2 && [lindex $trunk 1] eq "metal4"} { lappend to $tx }
            }
        }
        if {[llength $xs] && ![llength $to]} {
            # reach the nearest trunk
            set mean [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
            set best ""
            foreach trunk $trunks {
                lassign $trunk tnet layer tx z1 z2
                if {$tnet ne $net || $zone < $z1 || $zone > $z2} continue
                if {$best eq "" || abs($tx - $mean) < abs($best - $mean)} { set best $tx }
            }
            if {$best ne ""} { lappend to $best }
        }
        if {![llength $xs] && ![llength $to]} continue
        set all [concat $xs $to]
        set x1 [expr {[tcl::mathfunc::min {*}$all] - 0.15}]
        set x2 [expr {[tcl::mathfunc::max {*}$all] + 0.15}]
        if {[lsearch -exact $common_nets $net] >= 0} {
            set x2 [expr {max(-$x1, $x2)}]
            set x1 [expr {-$x2}]
        }
        if {$x2 - $x1 < 0.8} {
            set mid [expr {($x1 + $x2) / 2.0}]
            lassign [list [expr {$mid - 0.4}] [expr {$mid + 0.4}]] x1 x2
        }
        if {[dict exists $track_padding $net]} {
            set length [dict get $track_padding $net]
            if {$x1 + $x2 < 0} { set x1 [expr {$x1 - $length}] } else { set x2 [expr {$x2 + $length}] }
        }
        set rows_here [lsort -unique [lmap term $terms { lindex $term 2 }]]
        set group both
        if {[llength $rows_here] == 1} {
            set group [expr {$rows_here eq $above ? "upper" : "lower"}]
        }
        dict set spans $group $net [list $x1 $x2]
        dict set reach $net $to
    }

    # Keep opposite stubs apart
    # A net whose stub comes down at some x lies above one whose stub comes up there.
    set before {}
    dict for {net terms} $nets {
        foreach term $terms {
            if {[lindex $term 2] ne $above} continue
            dict for {other others} $nets {
                if {$other eq $net} continue
                foreach o $others {
                    if {[lindex $o 2] ne $above && abs([lindex $o 0] - [lindex $term 0]) < 0.46} {
                        lappend before [list $net $other]
                    }
                }
            }
        }
    }

    # number the tracks from the row above down
    set tracks {}
    set count 0
    set guarded 0
    foreach group {upper both lower} {
        set group_spans [dict get $spans $group]
        set rest {}
        set pairs {}
        foreach net [lsort [dict keys $group_spans]] {
            set image [image_of $net]
            set apart 1
            if {[dict exists $group_spans $image]} {
                lassign [dict get $group_spans $net] x1 x2
                lassign [dict get $group_spans $image] y1 y2
                set apart [expr {$x2 + 0.3 < $y1 || $y2 + 0.3 < $x1}]
            }
            if {[balanced $net] && [dict exists $group_spans $image] && !$apart} {
                if {[lsearch -exact [concat {*}$pairs] $net] < 0} { lappend pairs [list $net $image] }
            } else {
                dict set rest $net [dict get $group_spans $net]
            }
        }

        # put pairs with a trunk in metal3
        set free {}
        set bound {}
        foreach pair $pairs {
            set reached 0
            foreach net $pair { if {[llength [dict get $reach $net]]} { set reached 1 } }
            if {$reached} { lappend bound $pair } else { lappend free $pair }
        }
        set items {}
        foreach pair $bound {
            if {[lsearch -exact $spaced_nets [lindex $pair 0]] >= 0} {
                lappend items [list block $pair]
                continue
            }
            lappend items [list block $pair [lindex $free 0]]
            set free [lrange $free 1 end]
        }
        while {[llength $free]} {
            lappend items [list block [lindex $free 0] [lindex $free 1]]
            set free [lrange $free 2 end]
        }

        # pack the other nets of one row, and order those of both rows
        if {$group eq "both"} {
            # share a track with a mirror image that does not meet
            set taken {}
            dict for {net span} $rest {
                if {[lsearch -exact $taken $net] >= 0} continue
                set image [image_of $net]
                if {$image ne "" && [dict exists $rest $image]} {
                    lappend items [list single $net $image]
                    lappend taken $net $image
                } else {
                    lappend items [list single $net]
                }
            }
            set items [order_items $items $before]
            set packed {}
        } else {
            set packed [pack $rest]
        }
        set used [expr {[llength $packed] ? [tcl::mathfunc::max {*}[dict values $packed]] + 1 : 0}]
        set others {}
        dict for {net index} $packed {
            if {$group eq "lower"} { set index [expr {$used - 1 - $index}] }
            lassign [dict get $rest $net] x1 x2
            lappend others [list $net $index $x1 $x2 [dict get $reach $net] metal3 $net]
        }

        # lay the tracks out
        if {$group eq "upper" && $used} {
            foreach track $others { lset track 1 [expr {$count + [lindex $track 1]}]; lappend tracks $track }
            incr count $used
            set guarded 0
        }
        foreach item $items {
            set spacer [expr {[lindex $item 0] eq "block" && [lsearch -exact $spaced_nets [lindex $item 1 0]] >= 0}]
            if {[lindex $item 0] eq "single"} {
                foreach net [lrange $item 1 end] {
                    lassign [dict get $rest $net] x1 x2
                    lappend tracks [list $net $count $x1 $x2 [dict get $reach $net] metal3 $net]
                }
                incr count
                set guarded 0
                continue
            }
            # space the latch, integration and input nodes out inside their
            # guards, to keep their load low
            if {$spacer} {
                if {!$guarded} {
                    lappend tracks [list guard$count $count $guard_x1 $guard_x2 $guard_reach metal3 vdd]
                    incr count
                }
                foreach net [lindex $item 1] index [list [expr {$count + 1}] [expr {$count + 3}]] {
                    lassign [dict get $group_spans $net] x1 x2
                    lappend tracks [list $net $index $x1 $x2 [dict get $reach $net] metal3 $net]
                }
                incr count 5
                lappend tracks [list guard$count $count $guard_x1 $guard_x2 $guard_reach metal3 vdd]
                incr count
                set guarded 1
                continue
            }
            if {!$guarded} {
                lappend tracks [list guard$count $count $guard_x1 $guard_x2 $guard_reach metal3 vdd]
                incr count
            }

            foreach pair [lrange $item 1 2] layer {metal3 metal1} {
                if {$pair eq ""} continue
                foreach net $pair index [list $count [expr {$count + 1}]] {
                    lassign [dict get $group_spans $net] x1 x2
                    lappend tracks [list $net $index $x1 $x2 [dict get $reach $net] $layer $net]
                }
            }
            incr count 2
            lappend tracks [list guard$count $count $guard_x1 $guard_x2 $guard_reach metal3 vdd]
            incr count
            set guarded 1
        }
        if {$group eq "lower" && $used} {
            foreach track $others { lset track 1 [expr {$count + [lindex $track 1]}]; lappend tracks $track }
            incr count $used
            set guarded 0
        }
    }
    dict set zone_tracks $zone [list $count $tracks]
}

# Stack the zones and rows from the top down
set y 0
for {set zone 0} {$zone < $zone_count} {incr zone} {
    lassign [dict get $zone_tracks $zone] count tracks
    set first [expr {$y - $zone_clearance - 0.1}]
    foreach track $tracks {
        lassign $track name index - - - layer
        dict set track_y $zone $name [expr {$first - $index * $track_pitch}]
        dict set track_layer $zone $name $layer
    }
    set height [expr {$count ? 2 * $zone_clearance + 0.2 + ($count - 1) * $track_pitch : $zone_minimum}]
    set y [expr {$y - $height}]
    if {$zone < [llength $row_names]} {
        set row [lindex $row_names $zone]
        lassign $extent($row) top bottom
        set row_y($row) [expr {$y - $top}]
        set y [expr {$row_y($row) + $bottom}]
    }
}
puts "comparator: [llength $trunks] trunks, [llength $stacks] via stacks"

# Place the device cells and draw the taps, ties and pads
foreach row $row_names {
    foreach placement $row_cells($row) {
        lassign $placement cell origin lift
        box values 0 0 0 0
        getcell $cell child 0 0 parent [on_grid $origin] [on_grid [expr {$row_y($row) + $lift}]]
    }
    foreach {layer x1 y1 x2 y2} $row_boxes($row) {
        if {$layer eq "outline"} continue
        draw $layer $x1 [expr {$row_y($row) + $y1}] $x2 [expr {$row_y($row) + $y2}]
    }
}

# Draw the wells
# One rectangle covers each run of a bulk net in a row, and joins the run of
# the same net in the next row.
set well_runs {}
foreach row $row_names {
    set blockers {}
    foreach item $placed($row) {
        lassign $item slot x
        if {[slot_well $slot] eq "" && [slot_kind $slot] ne "gap"} { lappend blockers $x }
    }
    set runs {}
    foreach well [lsort -real -index 1 $row_wells($row)] {
        lassign $well net x1 y1 x2 y2
        set y1 [expr {$y1 + $row_y($row)}]
        set y2 [expr {$y2 + $row_y($row)}]
        set joined 0
        if {[llength $runs] && [lindex $runs end 0] eq $net} {
            set joined 1
            foreach bx $blockers {
                if {$bx > [lindex $runs end 3] && $bx < $x1} { set joined 0 }
            }
        }
        if {$joined} {
            lassign [lindex $runs end] - a b c d
            lset runs end [list $net [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
        } else {
            lappend runs [list $net $x1 $y1 $x2 $y2]
        }
    }
    dict set well_runs $row $runs
    foreach run $runs { draw nwell {*}[lrange $run 1 end] }
}
foreach upper [lrange $row_names 0 end-1] lower [lrange $row_names 1 end] {
    foreach a [dict get $well_runs $upper] {
        foreach b [dict get $well_runs $lower] {
            lassign $a net ax1 ay1 ax2
            lassign $b other bx1 - bx2 by2
            set x1 [expr {max($ax1, $bx1)}]
            set x2 [expr {min($ax2, $bx2)}]
            if {$net eq $other && $x2 - $x1 > 0.62 && $ay1 - $by2 < 3.0} { draw nwell $x1 $by2 $x2 $ay1 }
        }
    }
}

# Draw the stubs
# Each stub lands on its track with a pad as wide as the via's enclosure, so
# that stubs of the two rows can end at neighbouring tracks. Both nets of a
# nested mirror pair run on to the farther track, so that their stubs match.
set stub_list {}
dict for {zone nets} $zone_terms {
    set above [expr {$zone > 0 ? [lindex $row_names [expr {$zone - 1}]] : ""}]
    dict for {net terms} $nets {
        if {![llength $terms]} continue
        set ty [dict get $track_y $zone $net]
        set image [image_of $net]
        set other [expr {$image ne "" && [dict exists $track_y $zone $image] ? [dict get $track_y $zone $image] : $ty}]
        if {abs($other - $ty) > 3.0} { set other $ty }
        foreach term $terms {
            lassign $term x y row
            set y [expr {$row_y($row) + $y}]
            if {$row eq $above} {
                set end [expr {min($ty, $other) - 0.1}]
                draw metal2 [expr {$x - 0.1}] $end [expr {$x + 0.1}] [expr {$y + 0.1}]
            } else {
                set end [expr {max($ty, $other) + 0.1}]
                draw metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] $end
            }
            draw metal2 [expr {$x - 0.15}] [expr {$ty - 0.1}] [expr {$x + 0.15}] [expr {$ty + 0.1}]
            set via [expr {[dict get $track_layer $zone $net] eq "metal1" ? "via1" : "via2"}]
            draw $via [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
            lappend stub_list [list $x [expr {min($y, $end)}] [expr {max($y, $end)}] $net]
        }
    }
}

# Widen the pads left without a stub
foreach dead $dead_ends {
    lassign $dead zone x y row kind area
    if {$area >= 0.15} continue
    set outward [expr {$zone == [row_index $row] ? 1 : -1}]
    set edge [expr {$row_y($row) + $y}]
    if {$kind eq "gate"} {
        draw metal2 [expr {$x - 0.26}] [expr {$edge - $outward * 0.29}] [expr {$x + 0.26}] $edge
        continue
    }
    draw metal2 [expr {$x - 0.15}] [expr {$edge - $outward * 0.29}] [expr {$x + 0.15}] [expr {$edge + $outward * 0.19}]
    lappend stub_list [list $x [expr {min($edge, $edge + $outward * 0.19)}] [expr {max($edge, $edge + $outward * 0.19)}] dead]
}

# Check that stubs of different nets keep apart
foreach a $stub_list {
    foreach b $stub_list {
        lassign $a ax ay1 ay2 anet
        lassign $b bx by1 by2 bnet
        if {$anet ne $bnet && $ax <= $bx && $bx - $ax < 0.41 && $ay1 < $by2 + 0.21 && $by1 < $ay2 + 0.21 && $a ne $b
                && !($anet eq "dead" && $bnet eq "dead")} {
            error "stubs of $anet and $bnet meet at x [format %.2f $ax], y [format %.2f $ay1]"
        }
    }
}

# Draw the tracks
dict for {zone record} $zone_tracks {
    foreach track [lindex $record 1] {
        lassign $track name index x1 x2 - layer
        set ty [dict get $track_y $zone $name]
        set half [expr {$layer eq "metal1" ? 0.11 : 0.1}]
        draw $layer $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
    }
}

# Stack vias from metal3 up to a trunk
proc via_up {layer x y {pad {}}} {
    global metal4_pads
    draw via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$layer eq "metal5"} {
        if {$pad eq ""} { set pad [list [expr {$y - 0.38}] [expr {$y + 0.38}]] }
        draw metal4 [expr {$x - 0.1}] [lindex $pad 0] [expr {$x + 0.1}] [lindex $pad 1]
        draw via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        dict lappend metal4_pads [format %.3f $x] $pad
    }
}

# Draw the via stacks under the trunks
# Their pads turn into the row. Two stacks of one net that face each other
# across a zone are joined in metal2.
set trunk_points {}
set stack_ends {}
set metal4_pads {}
foreach stack $stacks {
    lassign $stack zone net x y row layer kind area
    set inward [expr {$zone == [row_index $row] ? -1 : 1}]
    set edge [expr {$row_y($row) + $y}]
    set centre [expr {$edge + $inward * 0.14}]
    if {$kind eq "bus"} {
        set centre [expr {$edge + $inward * 0.15}]
        draw metal1 [expr {$x - 0.15}] [expr {$centre - 0.15}] [expr {$x + 0.15}] [expr {$centre + 0.15}]
        draw via1 [expr {$x - 0.1}] [expr {$centre - 0.1}] [expr {$x + 0.1}] [expr {$centre + 0.1}]
    }
    set outer [expr {$area < 0.15 ? $edge - $inward * 0.43 : $edge}]
    draw metal2 [expr {$x - 0.1}] [expr {$centre + $inward * 0.15}] [expr {$x + 0.1}] $outer
    draw via2 [expr {$x - 0.1}] [expr {$centre - 0.1}] [expr {$x + 0.1}] [expr {$centre + 0.1}]
    set pad [list [expr {min($edge + $inward * 0.76, $edge - $inward * 0.01)}] [expr {max($edge + $inward * 0.76, $edge - $inward * 0.01)}]]
    draw metal3 [expr {$x - 0.1}] [lindex $pad 0] [expr {$x + 0.1}] [lindex $pad 1]
    via_up $layer $x $centre $pad
    dict lappend trunk_points [list $net $x] $centre
    dict lappend stack_ends [list $zone $net [format %.3f $x]] $outer
}
dict for {key ends} $stack_ends {
    if {[llength $ends] < 2} continue
    lassign $key zone net x
    draw metal2 [expr {$x - 0.1}] [tcl::mathfunc::min {*}$ends] [expr {$x + 0.1}] [tcl::mathfunc::max {*}$ends]
}

# Put a via where a track meets its trunk
dict for {zone record} $zone_tracks {
    foreach track [lindex $record 1] {
        lassign $track name index x1 x2 to layer net
        set ty [dict get $track_y $zone $name]
        foreach tx $to {
            foreach trunk $trunks {
                lassign $trunk tnet layer x
                if {$tnet eq $net && abs($x - $tx) < 0.001} {
                    via_up $layer $x $ty
                    dict lappend trunk_points [list $net $x] $ty
                    break
                }
            }
        }
    }
}
# Join metal4 pads that nearly meet
dict for {x pads} $metal4_pads {
    set pads [lsort -real -index 0 $pads]
    foreach a [lrange $pads 0 end-1] b [lrange $pads 1 end] {
        if {[lindex $b 0] > [lindex $a 1] && [lindex $b 0] - [lindex $a 1] < 0.3} {
            draw metal4 [expr {$x - 0.1}] [lindex $a 1] [expr {$x + 0.1}] [lindex $b 0]
        }
    }
}

# Draw the trunks
foreach trunk $trunks {
    lassign $trunk net layer x
    if {![dict exists $trunk_points [list $net $x]]} {
        puts "comparator: trunk of $net at [format %.2f $x] meets nothing"
        continue
    }
    set ys [dict get $trunk_points [list $net $x]]
    set low [expr {min([tcl::mathfunc::min {*}$ys] - 0.15, ([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0 - 0.38)}]
    set high [expr {max([tcl::mathfunc::max {*}$ys] + 0.15, ([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0 + 0.38)}]
    draw $layer [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
}

# Label the ports
# A port goes on a track of its net, or on the metal1 bar that joins its gates.
set index 1
foreach net $ports {
    set found ""
    dict for {zone record} $zone_tracks {
        foreach track [lindex $record 1] {
            lassign $track name - x1 x2 - layer
            if {$name eq $net && $found eq ""} {
                set found [list $layer [expr {($x1 + $x2) / 2.0}] [dict get $track_y $zone $net]]
            }
        }
    }
    foreach {bnet row x y} $bars {
        if {$bnet eq $net && $found eq ""} { set found [list metal1 $x [expr {$row_y($row) + $y}]] }
    }
    if {$found eq ""} { error "port $net has no track" }
    lassign $found layer x y
    box values [on_grid [expr {$x - 0.08}]] [on_grid [expr {$y - 0.08}]] [on_grid [expr {$x + 0.08}]] [on_grid [expr {$y + 0.08}]]
    label $net c $layer
    port make $index
    incr index
}

# Check and write
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "comparator: %.2f x %.2f um, %.1f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
drc catchup
drc check
drc catchup
set errors [drc list count total]
puts "comparator: $errors Magic DRC errors"
foreach {why boxes} [drc listall why] {
    puts "  $why: [llength $boxes], first at [lrange $boxes 0 5]"
}
if {$errors == 0} {
    gds write $out_dir/comparator.gds
    puts "comparator: wrote $out_dir/comparator.gds"
}
quit -noprompt
