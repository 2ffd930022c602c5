# Comparator core layout

# Devices: name, type, w and l in um, then drain, gate, source and bulk nets
set devices {
    xclkp    p 0.5   0.13  reset    clk      vdd      vdd
    xclkn    n 0.3   0.13  reset    clk      vss      vss
    xtail    p 1.1   2     tail     reset    vdd      vdd
    xinp     p 6     0.35  intp     inp      tail     vdd
    xinn     p 6     0.35  intn     inn      tail     vdd
    xcrossp  p 0.5   0.13  latchp   latchn   intp     tail
    xcrossn  p 0.5   0.13  latchn   latchp   intn     tail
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

# Mirror pairs that cross the centre line, the most sensitive first
set crossing_order {latchp latchn intp intn}

# Each trim drain and its balance node nest in the same way, and the stubs of
# the one nearer the row run on to the depth of the other, so that both cross
# the same tracks
set trim_nets {}
foreach k {0 1 2} { lappend trim_nets finep$k loadfp$k finen$k loadfn$k }
foreach k {0 1 2 3 4 5 6} { lappend trim_nets coarsep$k loadcp$k coarsen$k loadcn$k }
lappend crossing_order {*}$trim_nets

# Extra track length (um) on the lighter net of each trim pair. The copy that
# balances a single fine unit carries its own net on both sides, and the two
# tracks of a nested pair differ in their neighbours and stub lengths, so the
# wiring of a pair differs by up to 1.4 fF without it. The lengths were set
# from the extracted core, and they must be set again whenever the trim rows
# change.
set track_padding {
    diff_coarse {coarsep4 1.3 coarsep5 1.2 coarsep6 6.1 loadcn5 2.3 loadcn6 1.6}
    diff_coarse_low {coarsep2 0.3 loadcp1 1.8 loadcp3 6.0 loadcn0 0.4 loadcn1 0.6 loadcn2 1.9 loadcn3 1.7}
    diff_fine {finep2 1.4}
    diff_lsb {finep0 3.0 finen0 3.0}
}
set nest_image {}

# Other pairs that get mirrored trunks
set mirror_pairs {inp inn outp outn latchpb latchnb}

# Common nets: each is its own mirror image, with a span symmetric about the centre line
set common_nets {vdd vss tail reset clk}
set guard_net vdd

# Nets that switch at the start of a decision
set clock_nets {reset clk}

# Nets that nest with free tracks between them, their trunks clear of others
set sensitive_nets {intp intn latchp latchn}
set sensitive_clearance 0.8

# Nets that keep a free track on either side
set spaced_nets [concat $sensitive_nets tail inp inn latchpb latchnb outp outn reset clk]

# Channels where a nested pair of equal reach puts its second net nearer the
# row, and where the spaced nets are packed from the right
set swapped_channels {gate_coarse gate_latch_n diff_latch_n gate_out_p diff_out_p}

set out_dir build/layout

# Grid and rules (um)
set grid 0.005
set device_gap 0.25
set well_gap 1.4
set track_pitch 0.42
set channel_clearance 0.35
set channel_gap 0.6
set trunk_pitch 0.5

proc on_grid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc draw {layer x1 y1 x2 y2} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    paint $layer
}

# Read the device table
foreach {name type w l d g s b} $devices {
    set device($name) [list $type $w $l $d $g $s $b]
}

# Mirror partners: each balance copy faces the device it balances, and the
# latch devices of one side face those of the other
set latch_partners {
    xcrossp xcrossn xholdp xholdn xreslp xresln xresip xresin xsensepp xsensenp
    xsensepn xsensenn xoutpp1 xoutnp1 xoutpp2 xoutnp2 xoutpn1 xoutnn1 xoutpn2 xoutnn2
    xtail/1 xtail/2 xclkp/1 xclkp/2 xclkn/1 xclkn/2
}
proc partner {slot} {
    global latch_partners
    if {[string first + $slot] >= 0} {
        return [join [lmap part [lreverse [split $slot +]] { partner $part }] +]
    }
    set index [lsearch -exact $latch_partners $slot]
    if {$index >= 0} { return [lindex $latch_partners [expr {$index ^ 1}]] }
    if {[regexp {^xc([pn])([0-9])$} $slot -> side k]} { return xlc$side$k }
    if {[regexp {^xlc([pn])([0-9])$} $slot -> side k]} { return xc$side$k }
    if {[regexp {^xsc([pn])([0-9])$} $slot -> side k]} { return xbc$side$k }
    if {[regexp {^xbc([pn])([0-9])$} $slot -> side k]} { return xsc$side$k }
    if {[regexp {^xsf([pn])([0-9])$} $slot -> side k]} { return xbf$side$k }
    if {[regexp {^xbf([pn])([0-9])$} $slot -> side k]} { return xsf$side$k }
    if {[regexp {^xf([pn])([0-9])([a-d])$} $slot -> side k unit]} {
        return [fine_copy $side $k $unit]
    }
    if {[regexp {^xlf([pn])([0-9])([a-d])$} $slot -> side k unit]} {
        return xf$side$k$unit
    }
    if {[regexp {^xlf([pn])([0-9])/([1-4])$} $slot -> side k unit]} {
        return xf$side$k[format %c [expr {$unit + 96}]]
    }
    if {[regexp {^(x[a-z0-9]+)/([0-9]+)$} $slot -> base part]} {
        set image [partner $base]
        if {$image ne $base} { return $image/$part }
    }
    return $slot
}

# The balance copy of a fine unit is a device of its own, or a part of one
# copy as wide as the whole group
proc fine_copy {side k unit} {
    global device
    if {[info exists device(xlf$side$k$unit)]} { return xlf$side$k$unit }
    return xlf$side$k/[expr {[scan $unit %c] - 96}]
}

proc mirrored_row {left centre} {
    set right {}
    foreach slot [lreverse $left] { lappend right [partner $slot] }
    return [concat $left $centre $right]
}

# Trim rows. Every trim has a part in each half, placed about the centre line
# like the input pair, and each balance copy takes the mirror place of the
# part it balances in the same row, so that a trim drain and its balance node
# are mirror images from the row to the switch. The parts of xcp and xcn in
# one half share their tail diffusion and their width, with the inner place
# alternating between inp and inn from one coarse step to the next. The two
# switches of one step that sit on intp share their drain.
set coarse_left {ntap}
set coarse_low_left {ntap}
set switch_left {ptap xsfp0+xbfn0 xsfp1+xbfn1 xsfp2+xbfn2 ptap}
for {set k 6} {$k >= 0} {incr k -1} {
    set pair [expr {$k % 2 ? [list xcn$k/1 xcp$k/1] : [list xcp$k/1 xcn$k/1]}]
    set copy [lmap part [lreverse $pair] { string map {xc xlc /1 /2} $part }]
    set row [expr {$k >= 4 ? "coarse_left" : "coarse_low_left"}]
    lappend $row [join $pair +] [join $copy +]
    lappend switch_left xscp$k+xbcn$k
}
lappend switch_left ptap xresip

# The fine units of a group alternate with the copies of the units of the
# other half, and the single units of the two sides sit beside the centre line.
set fine_left {ntap xfp2a xfn2a xlfn2b xlfp2b xfp2c xfn2c xlfn2d xlfp2d}
set lsb_left {ntap xfp1a xfn1a xlfn1b xlfp1b xfp0a xlfn0a}

# Rows, top to bottom. The two rows of the input pair sit between the
# switches and the latch, clear of the gate tracks of the switches. The tail
# device sits in the row next to the latch.
set rows [list \
    coarse p [mirrored_row $coarse_left {ntap}] \
    coarse_low p [mirrored_row $coarse_low_left {ntap}] \
    fine p [mirrored_row $fine_left {ntap}] \
    lsb p [mirrored_row $lsb_left {ntap}] \
    switch n [mirrored_row $switch_left {ptap}] \
    pair_a p {ntap dummy_c1 xinp/1 xinn/1 xinn/2 xinp/2 dummy_c2 ntap} \
    pair_b p {ntap xtail/1 dummy_f1 xinn/3 xinp/3 xinp/4 xinn/4 dummy_f2 xtail/2 ntap} \
    latch_p p [mirrored_row {ntap xsensepp xcrossp} {ntap:tail}] \
    latch_n n [mirrored_row {ptap xsensepn xreslp xholdp} {ptap}] \
    out_n n [mirrored_row {ptap xoutpn2 xoutpn1 xclkn/1} {ptap}] \
    out_p p [mirrored_row {ntap xoutpp2 xoutpp1 xclkp/1} {ntap}]]

# Split devices into equal parts
foreach {row type slots} $rows {
    foreach slot $slots {
        foreach member [split $slot +] {
            if {[regexp {^(x[a-z0-9]+)/[0-9]+$} $member -> base]} {
                incr parts($base)
            }
        }
    }
}

proc part_size {slot} {
    global device parts
    if {[string match dummy_* $slot]} {
        lassign $device(xinp) type w l
        return [list $type [format %.3f [expr {double($w) / $parts(xinp)}]] $l vdd vdd vdd vdd]
    }
    regexp {^(x[a-z0-9]+)(/([0-9]+))?$} $slot -> base - index
    lassign $device($base) type w l d g s b
    if {[info exists parts($base)]} {
        # Parts are drawn on the 10 nm grid, because the generator rounds a
        # finer width. A width that ends in 5 nm comes out 5 nm short, within
        # the LVS tolerance, and the first parts take any spare 10 nm step.
        set n $parts($base)
        set steps [expr {int($w / 0.01 + 1e-6)}]
        set w [expr {($steps / $n + ($index <= $steps % $n)) * 0.01}]
    }
    return [list $type [format %.3f $w] $l $d $g $s $b]
}

# Draw each device size once and read its shapes back
file delete -force $out_dir
file mkdir $out_dir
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

# The gate contact sits higher than the kit's default, whose metal comes
# within 0.18 um of a narrow device's drain metal; a raised contact lets two
# devices that share a drain stagger their gate contacts.
proc device_cell {type w l {raised 0}} {
    global cells out_dir
    set key $type/$w/$l/$raised
    if {[info exists cells($key)]} { return $cells($key) }
    set model [expr {$type eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set contact [expr {$raised ? 0.95 : 0.40}]
    set cell [magic::gencell_makecell sg13g2::$model w $w l $l nf 1 m 1 guard 0 \
        topc 1 botc 0 gate_to_polycont $contact doports 0]
    load $cell
    save $out_dir/$cell.mag
    set shapes [read_mag $out_dir/$cell.mag]
    set active {pdiff ndiff pdiffc ndiffc pmos nmos}
    set all {pdiff ndiff pdiffc ndiffc pmos nmos poly polycont metal1 via1 metal2}
    set outline [bounds $shapes $all]
    set diff [bounds $shapes $active]
    set diff_top [lindex $diff 3]
    set left [bounds $shapes {metal2 via1} "expr {\$x2 < 0 && \$y2 <= $diff_top}"]
    set right [bounds $shapes {metal2 via1} "expr {\$x1 > 0 && \$y2 <= $diff_top}"]
    set gate [bounds $shapes {metal2 via1} "expr {\$y1 >= $diff_top}"]
    set pad_left [bounds $shapes {metal1} [format {expr {$x2 <= 0 && $y2 < %s}} [lindex $gate 1]]]
    set pad_right [bounds $shapes {metal1} [format {expr {$x1 >= 0 && $y2 < %s}} [lindex $gate 1]]]
    set well [bounds $shapes {nwell}]
    set cells($key) [list $cell $outline $left $right $gate $pad_left $pad_right $well]
    return $cells($key)
}

# Two devices joined by + share their middle diffusion
proc joined {slot} { return [split $slot +] }

proc stripe_offset {box} { expr {([lindex $box 0] + [lindex $box 2]) / 2.0} }

# A joined pair is one device wide plus the pitch of the second device
proc slot_width {slot} {
    if {[string match ?tap* $slot]} { return 1.0 }
    set members [joined $slot]
    lassign [part_size [lindex $members 0]] type w l
    lassign [device_cell $type $w $l] - outline - right
    set width [expr {[lindex $outline 2] - [lindex $outline 0]}]
    if {[llength $members] == 2} {
        set width [expr {$width + 2 * [stripe_offset $right]}]
    }
    return $width
}

# Draw every device cell before the top cell is opened: drawing one makes it
# the edit cell.
puts "comparator: drawing the device cells"
foreach {row type slots} $rows {
    foreach slot $slots {
        if {[string match ?tap* $slot]} continue
        set members [joined $slot]
        foreach part $members {
            lassign [part_size $part] type w l
            device_cell $type $w $l
            if {[llength $members] == 2} { device_cell $type $w $l 1 }
        }
    }
}

puts "comparator: placing [llength [array names cells]] device cells in [expr {[llength $rows] / 3}] rows"
addpath $out_dir
load comparator
units microns
snap internal
box values 0 0 0 0

# Lay out each row's slots in x, keeping track of well groups
proc slot_well {slot} {
    global device
    if {[regexp {^ntap(:(\w+))?$} $slot -> - net]} {
        return [expr {$net eq "" ? "vdd" : $net}]
    }
    if {[string match ptap* $slot]} { return "" }
    lassign [part_size [lindex [joined $slot] 0]] type w l d g s b
    return [expr {$type eq "p" ? $b : ""}]
}

set placed {}
foreach {row type slots} $rows {
    set x 0
    set previous ""
    set xs {}
    foreach slot $slots {
        set well [slot_well $slot]
        if {$xs ne "" && $type eq "p" && $well ne $previous} {
            set x [expr {$x + $well_gap}]
        }
        # a slot is as wide as its mirror image, so that the halves stay mirrored
        set width [expr {max([slot_width $slot], [slot_width [partner $slot]])}]
        lappend xs [list $slot $x $width $well]
        set x [expr {$x + $width + $device_gap}]
        set previous $well
    }
    set total [expr {$x - $device_gap}]
    set centred {}
    foreach item $xs {
        lassign $item slot x width well
        lappend centred [list $slot [expr {$x - $total / 2.0}] $width $well]
    }
    dict set placed $row $centred
}

# Collect terminals: each gate goes up to its row's gate channel, each
# diffusion terminal down to its row's diffusion channel
set row_names {}
foreach {row type slots} $rows { lappend row_names $row }
set channels {}
foreach row $row_names { lappend channels gate_$row diff_$row }

set row_shapes {}
foreach row $row_names {
    set top 0
    set items {}
    foreach item [dict get $placed $row] {
        lassign $item slot x width well
        set centre [expr {$x + $width / 2.0}]
        if {[regexp {^([np])tap(:(\w+))?$} $slot -> tap_type - net]} {
            if {$net eq ""} { set net [expr {$tap_type eq "n" ? "vdd" : "vss"}] }
            lappend items [list tap $slot $centre $tap_type $net]
            set top [expr {max($top, 0.6)}]
            continue
        }
        # place each device and list its terminals, x absolute and y from the row bottom
        set members [joined $slot]
        set placements {}
        set terminals {}
        if {[llength $members] == 1} {
            lassign [part_size $slot] type w l d g s b
            lassign [device_cell $type $w $l] cell outline left right gate pad_left pad_right well
            set origin [expr {$centre - ([lindex $outline 0] + [lindex $outline 2]) / 2.0}]
            set lift [expr {-[lindex $outline 1]}]
            # mirror the right half so that both halves face the centre line alike
            if {$centre > 0.01} { lassign [list $s $d] d s }
            lappend placements [list $cell $origin $lift $outline $well]
            lappend terminals [list diff [expr {$origin + [stripe_offset $left]}] \
                [expr {$lift + [lindex $left 1] + 0.1}] $d [list $origin $lift $pad_left]]
            lappend terminals [list diff [expr {$origin + [stripe_offset $right]}] \
                [expr {$lift + [lindex $right 1] + 0.1}] $s [list $origin $lift $pad_right]]
            lappend terminals [list gate [expr {$origin + [stripe_offset $gate]}] \
                [expr {$lift + [lindex $gate 3] - 0.1}] $g {}]
        } else {
            # the inner device of a joined pair has the raised gate contact
            lassign $members first second
            lassign [part_size $first] type w l d1 g1 s1
            lassign [part_size $second] - - - d2 g2 s2
            set shared [expr {$d1 eq $d2 || $d1 eq $s2 ? $d1 : $s1}]
            set outer1 [expr {$d1 eq $shared ? $s1 : $d1}]
            set outer2 [expr {$d2 eq $shared ? $s2 : $d2}]
            set offset [stripe_offset [lindex [device_cell $type $w $l] 3]]
            set raise_first [expr {$centre > 0.01}]
            foreach part [list $first $second] sign {-1 1} raised [list $raise_first [expr {!$raise_first}]] \
                    outer [list $outer1 $outer2] gate_net [list $g1 $g2] {
                lassign [device_cell $type $w $l $raised] cell outline left right gate pad_left pad_right well
                set origin [expr {$centre + $sign * $offset}]
                set lift [expr {-[lindex $outline 1]}]
                lappend placements [list $cell $origin $lift $outline $well]
                set stripe [expr {$sign < 0 ? $left : $right}]
                set pad [expr {$sign < 0 ? $pad_left : $pad_right}]
                lappend terminals [list diff [expr {$origin + [stripe_offset $stripe]}] \
                    [expr {$lift + [lindex $stripe 1] + 0.1}] $outer [list $origin $lift $pad]]
                lappend terminals [list gate [expr {$origin + [stripe_offset $gate]}] \
                    [expr {$lift + [lindex $gate 3] - 0.1}] $gate_net {}]
                if {$sign < 0} {
                    lappend terminals [list diff [expr {$origin + [stripe_offset $right]}] \
                        [expr {$lift + [lindex $right 1] + 0.1}] $shared [list $origin $lift $pad_right]]
                }
            }
        }
        foreach placement $placements {
            lassign $placement cell origin lift outline
            set top [expr {max($top, [lindex $outline 3] + $lift)}]
        }
        lappend items [list device $slot $placements $terminals]
    }
    dict set row_shapes $row [list $top $items]
}

# Gather the stub x positions of each net in each channel
foreach row $row_names {
    lassign [dict get $row_shapes $row] top items
    foreach item $items {
        if {[lindex $item 0] eq "tap"} {
            lassign $item - slot centre tap_type net
            lappend netx(diff_$row|$net) $centre
            continue
        }
        lassign $item - slot placements terminals
        foreach terminal $terminals {
            lassign $terminal kind x y net
            lappend netx(${kind}_$row|$net) $x
        }
    }
}

# Find each net's mirror image: the net whose stubs lie at the negated x in
# every channel. Mirror pairs get mirrored trunks and share a track.
proc signature {net sign} {
    global netx channels
    set parts {}
    foreach channel $channels {
        if {![info exists netx($channel|$net)]} continue
        set xs {}
        foreach x $netx($channel|$net) { lappend xs [format %.3f [expr {$sign * $x + 0.0}]] }
        lappend parts $channel:[join [lsort -real $xs] ,]
    }
    return [join $parts ";"]
}
set nets {}
foreach key [array names netx] { dict set nets [lindex [split $key |] 1] 1 }
set nets [lsort [dict keys $nets]]
set by_signature {}
foreach net $nets { dict set by_signature [signature $net 1] $net }
set mirror {}
foreach {net image} [concat $crossing_order $mirror_pairs] {
    dict set mirror $net $image
    dict set mirror $image $net
}
foreach net $nets {
    set image [signature $net -1]
    if {[dict exists $by_signature $image]} { dict set mirror $net [dict get $by_signature $image] }
}

# Choose metal4 trunks for nets that span channels
set net_channels {}
foreach key [array names netx] {
    lassign [split $key |] channel net
    dict lappend net_channels $net [lsearch -exact $channels $channel]
}
proc trunk_free {x low high clear} {
    global taken
    foreach {ox olow ohigh oclear} $taken {
        if {$olow <= $high && $low <= $ohigh && abs($ox - $x) < max($clear, $oclear)} { return 0 }
    }
    return 1
}
set trunks {}
set taken {}
set trunk_order [concat $spaced_nets $common_nets $nets]
foreach net $trunk_order {
    if {[dict exists $trunks $net]} continue
    set indices [lsort -integer [dict get $net_channels $net]]
    if {[llength $indices] < 2} continue
    set clear [expr {[lsearch -exact $spaced_nets $net] >= 0 ? $sensitive_clearance : $trunk_pitch}]
    set low [lindex $indices 0]
    set high [lindex $indices end]
    set xs {}
    foreach channel $channels {
        if {[info exists netx($channel|$net)]} { lappend xs {*}$netx($channel|$net) }
    }
    set xs [lsort -real $xs]
    set image [expr {[dict exists $mirror $net] ? [dict get $mirror $net] : ""}]
    if {[lsearch -exact $common_nets $net] >= 0} { set image $net }
    if {$image eq $net} {
        # a net that is its own image: one trunk on the centre line, or two mirrored
        set wanted 0.0
        set candidates [list 0.0]
        foreach x $xs { if {$x > 0} { lappend candidates $x } }
    } elseif {$image ne ""} {
        # sensitive pairs keep their trunks near the centre line
        set wanted [lindex [lsort -real -command [list apply {{a b} {
            expr {abs($a) < abs($b) ? -1 : (abs($a) > abs($b) ? 1 : 0)}
        }}] $xs] 0]
        set candidates $xs
    } else {
        set wanted [lindex $xs [expr {[llength $xs] / 2}]]
        set candidates $xs
    }
    set candidates [lsort -real -command [list apply {{w a b} {
        expr {abs($a - $w) < abs($b - $w) ? -1 : (abs($a - $w) > abs($b - $w) ? 1 : 0)}
    }} $wanted] $candidates]
    for {set step 1} {$step < 600} {incr step} {
        lappend candidates [expr {$wanted + $step * 0.05}] [expr {$wanted - $step * 0.05}]
    }
    foreach x $candidates {
        if {$image eq ""} {
            set chosen [list $x]
        } elseif {abs($x) < 0.001} {
            if {$image ne $net} continue
            set chosen [list 0.0]
        } elseif {abs($x) < $clear / 2.0 + 0.4} {
            continue
        } else {
            set chosen [list $x [expr {-$x}]]
        }
        set free 1
        foreach c $chosen { if {![trunk_free $c $low $high $clear]} { set free 0 } }
        if {$free} break
    }
    foreach c $chosen { lappend taken $c $low $high $clear }
    if {$image eq "" || $image eq $net} {
        dict set trunks $net $chosen
    } else {
        dict set trunks $net [list [lindex $chosen 0]]
        dict set trunks $image [list [lindex $chosen 1]]
    }
}

# Pack the horizontal metal3 tracks of each channel. A net and its mirror
# image share a track where their spans do not meet. Mirror pairs that cross
# the centre line nest beside the row between two guard tracks (G B A A' B' G),
# so that each net of a pair has the image of the other's neighbours.
proc fits {occupied index x1 x2} {
    if {![dict exists $occupied $index]} { return 1 }
    foreach {a b} [dict get $occupied $index] {
        if {$x1 < $b + 0.3 && $a < $x2 + 0.3} { return 0 }
    }
    return 1
}
proc same {a b} { expr {abs($a - $b) < 0.004} }
set tracks {}
foreach channel $channels {
    set spans {}
    foreach key [lsort [array names netx $channel|*]] {
        set net [lindex [split $key |] 1]
        set xs $netx($key)
        if {[dict exists $trunks $net]} { lappend xs {*}[dict get $trunks $net] }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        if {$x2 - $x1 < 0.8} {
            set mid [expr {($x1 + $x2) / 2.0}]
            set x1 [expr {$mid - 0.4}]
            set x2 [expr {$mid + 0.4}]
        }
        dict set spans $net [list $x1 $x2]
    }

    # Common nets and the named pairs get spans symmetric about the centre
    # line: a pair that overlaps here takes one span for both nets.
    foreach net [dict keys $spans] {
        if {[lsearch -exact $common_nets $net] >= 0} {
            lassign [dict get $spans $net] x1 x2
            set m [expr {max(abs($x1), abs($x2))}]
            dict set spans $net [list [expr {-$m}] $m]
        }
    }
    # a trim drain and its balance node take mirrored spans, which the
    # shorter copies of the fine units would otherwise miss by a few tenths
    foreach {net image} $trim_nets {
        if {![dict exists $spans $net] || ![dict exists $spans $image]} continue
        lassign [dict get $spans $net] x1 x2
        lassign [dict get $spans $image] y1 y2
        set low [expr {min($x1, -$y2)}]
        set high [expr {max($x2, -$y1)}]
        dict set spans $net [list $low $high]
        dict set spans $image [list [expr {-$high}] [expr {-$low}]]
    }
    set drawn_spans $spans
    foreach {net image} $crossing_order {
        if {![dict exists $spans $net] || ![dict exists $spans $image]} continue
        lassign [dict get $spans $net] x1 x2
        lassign [dict get $spans $image] y1 y2
        if {$x2 + 0.3 < $y1 || $y2 + 0.3 < $x1} continue
        set m [expr {max(abs($x1), abs($x2), abs($y1), abs($y2))}]
        dict set spans $net [list [expr {-$m}] $m]
        dict set spans $image [list [expr {-$m}] $m]
    }

    # mirror partners within this channel, named pairs first
    set partner {}
    set names [dict keys $spans]
    foreach net [concat $crossing_order $names] {
        if {![dict exists $spans $net] || [dict exists $partner $net]} continue
        lassign [dict get $spans $net] x1 x2
        set wanted [expr {[dict exists $mirror $net] ? [dict get $mirror $net] : ""}]
        foreach other [concat $wanted $names] {
            if {$other eq "" || ![dict exists $spans $other] || [dict exists $partner $other]} continue
            lassign [dict get $spans $other] y1 y2
            if {[same $y1 [expr {-$x2}]] && [same $y2 [expr {-$x1}]]} {
                dict set partner $net $other
                dict set partner $other $net
                break
            }
        }
    }

    # lengthen the tracks that the table names away from the centre line
    foreach {net length} [expr {[dict exists $track_padding $channel] ? [dict get $track_padding $channel] : {}}] {
        if {![dict exists $spans $net]} continue
        lassign [dict get $spans $net] x1 x2
        if {$x1 + $x2 < 0} { set x1 [expr {$x1 - $length}] } else { set x2 [expr {$x2 + $length}] }
        dict set spans $net [list $x1 $x2]
    }

    # mirror pairs whose spans meet nest beside the row, the most sensitive innermost
    set pairs {}
    foreach net $crossing_order {
        if {![dict exists $partner $net]} continue
        set image [dict get $partner $net]
        if {$image eq $net || [lsearch -exact $pairs $net] >= 0 || [lsearch -exact $pairs $image] >= 0} continue
        lassign [dict get $spans $net] x1 x2
        lassign [dict get $spans $image] y1 y2
        if {$x2 + 0.3 < $y1 || $y2 + 0.3 < $x1} continue
        # the net that reaches further out goes nearer the row, which in the
        # two rows of the input pair alternates between intp and intn
        lassign [dict get $drawn_spans $net] x1 x2
        lassign [dict get $drawn_spans $image] y1 y2
        if {$y2 - $y1 > $x2 - $x1 + 0.01} {
            lassign [list $image $net] net image
        } elseif {abs(($y2 - $y1) - ($x2 - $x1)) <= 0.01 && [lsearch -exact $swapped_channels $channel] >= 0} {
            # pairs of equal reach alternate between rows instead
            lassign [list $image $net] net image
        }
        lappend pairs $net $image
        if {[lsearch -exact $trim_nets $net] >= 0} {
            dict set nest_image $channel $net $image
            dict set nest_image $channel $image $net
        }
    }
    set nest {}
    set outer_sensitive 0
    foreach {net image} $pairs {
        set blank [expr {[lsearch -exact $sensitive_nets $net] >= 0}]
        if {$nest eq ""} {
            set nest [expr {$blank ? [list $net "" "" $image] : [list $net $image]}]
        } elseif {$blank || $outer_sensitive} {
            set nest [concat [list $net ""] $nest [list "" $image]]
        } else {
            set nest [concat [list $net] $nest [list $image]]
        }
        set outer_sensitive $blank
    }
    set occupied {}
    set assigned {}
    set count 0

    # Sensitive nets outside the nest, and then the clock nets, go nearest the
    # row, so that their stubs do not run beside the stubs of the nest.
    if {$nest ne ""} {
        set near {}
        foreach net $sensitive_nets {
            if {[dict exists $spans $net] && [lsearch -exact $nest $net] < 0} { lappend near $net }
        }
        while {[llength $near]} {
            set net [lindex $near 0]
            set near [lrange $near 1 end]
            set image [expr {[dict exists $partner $net] ? [dict get $partner $net] : ""}]
            dict set assigned $net $count
            set at [lsearch -exact $near $image]
            if {$at >= 0} {
                dict set assigned $image $count
                set near [lreplace $near $at $at]
            }
            dict set occupied $count {-1e9 1e9}
            incr count
            dict set occupied $count {-1e9 1e9}
            incr count
        }
        foreach net $clock_nets {
            if {![dict exists $spans $net]} continue
            dict set assigned $net $count
            dict set occupied $count {-1e9 1e9}
            incr count
        }
    }
    if {$nest ne ""} {
        # fence both sides with guard tracks of one net, so that the outer
        # pair has the same neighbours on each side
        set m 0
        foreach net $nest {
            if {$net ne ""} { foreach x [dict get $spans $net] { set m [expr {max($m, abs($x))}] } }
        }
        foreach x [dict get $trunks $guard_net] { set m [expr {max($m, abs($x) + 0.15)}] }
        dict set spans guard [list [expr {-$m}] $m]
        dict set spans guard/near [list [expr {-$m}] $m]
        if {$outer_sensitive} { set nest [concat [list ""] $nest [list ""]] }
        set nest [concat [list guard/near] $nest [list guard]]
        foreach net $nest {
            if {$net ne ""} { dict set assigned $net $count }
            dict set occupied $count {-1e9 1e9}
            incr count
        }
    }

    # then the sensitive nets, then the rest from the left
    set order [lsort -real -command [list apply {{spans a b} {
        set d [expr {[lindex [dict get $spans $a] 0] - [lindex [dict get $spans $b] 0]}]
        expr {$d < 0 ? -1 : ($d > 0 ? 1 : [string compare $a $b])}
    }} $spans] [dict keys $spans]]
    set first [lmap net $order { expr {[lsearch -exact $spaced_nets $net] >= 0 ? $net : [continue]} }]
    if {[lsearch -exact $swapped_channels $channel] >= 0} { set first [lreverse $first] }
    set order [concat $first $order]
    foreach net $order {
        if {[dict exists $assigned $net]} continue
        lassign [dict get $spans $net] x1 x2
        set image [expr {[dict exists $partner $net] ? [dict get $partner $net] : ""}]
        set together 0
        if {$image ne "" && $image ne $net && ![dict exists $assigned $image]} {
            lassign [dict get $spans $image] y1 y2
            set together [expr {$x2 + 0.3 < $y1 || $y2 + 0.3 < $x1}]
        }

        # a sensitive net keeps the tracks on either side free along its span
        set keep [expr {[lsearch -exact $spaced_nets $net] >= 0}]
        for {set index 0} {1} {incr index} {
            set ok 1
            foreach i [expr {$keep ? [list [expr {$index - 1}] $index [expr {$index + 1}]] : $index}] {
                if {![fits $occupied $i $x1 $x2]} { set ok 0 }
                if {$together && ![fits $occupied $i $y1 $y2]} { set ok 0 }
            }
            if {$ok} break
        }
        foreach i [expr {$keep ? [list [expr {$index - 1}] $index [expr {$index + 1}]] : $index}] {
            dict lappend occupied $i $x1 $x2
            if {$together} { dict lappend occupied $i $y1 $y2 }
        }
        dict set assigned $net $index
        if {$together} { dict set assigned $image $index }
        set count [expr {max($count, $index + 1 + $keep)}]
    }

    set list {}
    dict for {net index} $assigned {
        lappend list [list $net $index {*}[dict get $spans $net]]
    }
    dict set tracks $channel [list $count $list]
}

# Assign y, top down: gate channel, row, diffusion channel
set y 0
set track_y {}
set row_y {}
foreach row $row_names {
    lassign [dict get $tracks gate_$row] count assigned
    # gate channel: track 0 nearest the row
    set base [expr {$y - ($count - 1) * $track_pitch}]
    foreach t $assigned {
        lassign $t net index x1 x2
        dict set track_y gate_$row $net [list [expr {$base + $index * $track_pitch}] $x1 $x2]
    }
    set y [expr {$base - $channel_clearance}]
    lassign [dict get $row_shapes $row] top items
    set bottom [expr {$y - $top}]
    dict set row_y $row $bottom
    set y [expr {$bottom - $channel_clearance}]
    lassign [dict get $tracks diff_$row] count assigned
    foreach t $assigned {
        lassign $t net index x1 x2
        dict set track_y diff_$row $net [list [expr {$y - $index * $track_pitch}] $x1 $x2]
    }
    set y [expr {$y - ($count - 1) * $track_pitch - $channel_gap}]
}

puts "comparator: routing [llength [array names netx]] net segments in [llength $channels] channels"

# Draw the tracks
dict for {channel nets} $track_y {
    dict for {net t} $nets {
        lassign $t ty x1 x2
        draw metal3 $x1 [expr {$ty - 0.1}] $x2 [expr {$ty + 0.1}]
    }
}

# Draw a vertical metal2 stub with a via2 onto its track
proc stub {channel net x y_from} {
    global track_y nest_image
    set ty [lindex [dict get $track_y $channel $net] 0]
    set reach $ty
    if {[dict exists $nest_image $channel $net]} {
        set other [lindex [dict get $track_y $channel [dict get $nest_image $channel $net]] 0]
        if {abs($other - $y_from) > abs($ty - $y_from)} { set reach $other }
    }
    if {$reach < $y_from} {
        draw metal2 [expr {$x - 0.1}] [expr {$reach - 0.15}] [expr {$x + 0.1}] $y_from
    } else {
        draw metal2 [expr {$x - 0.1}] $y_from [expr {$x + 0.1}] [expr {$reach + 0.15}]
    }
    draw via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
}

# Place devices and taps, with their stubs and wells
foreach {row type slots} $rows {
    set bottom [dict get $row_y $row]
    lassign [dict get $row_shapes $row] top items
    set well_boxes {}
    foreach item $items {
        if {[lindex $item 0] eq "tap"} {
            lassign $item - slot centre tap_type net
            set diff [expr {$tap_type eq "n" ? "nsd" : "psd"}]
            set contact [expr {$tap_type eq "n" ? "nsc" : "psc"}]
            set y0 [expr {$bottom + 0.1}]
            draw $diff [expr {$centre - 0.5}] $y0 [expr {$centre + 0.5}] [expr {$y0 + 0.42}]
            draw $contact [expr {$centre - 0.4}] [expr {$y0 + 0.13}] [expr {$centre + 0.4}] [expr {$y0 + 0.29}]
            draw metal1 [expr {$centre - 0.45}] [expr {$y0 + 0.06}] [expr {$centre + 0.45}] [expr {$y0 + 0.36}]
            draw via1 [expr {$centre - 0.1}] [expr {$y0 + 0.11}] [expr {$centre + 0.1}] [expr {$y0 + 0.31}]
            draw metal2 [expr {$centre - 0.1}] [expr {$y0 + 0.06}] [expr {$centre + 0.1}] [expr {$y0 + 0.36}]
            stub diff_$row $net $centre [expr {$y0 + 0.2}]
            if {$tap_type eq "n"} {
                lappend well_boxes $net [expr {$centre - 0.75}] [expr {$y0 - 0.31}] [expr {$centre + 0.75}] [expr {$y0 + 0.73}]
            }
            continue
        }
        lassign $item - slot placements terminals
        foreach placement $placements {
            lassign $placement cell origin lift outline well
            box values 0 0 0 0
            getcell $cell child 0 0 parent [on_grid $origin] [on_grid [expr {$bottom + $lift}]]
            if {$type eq "p"} {
                lassign $well wx1 wy1 wx2 wy2
                lappend well_boxes [slot_well $slot] [expr {$origin + $wx1}] [expr {$bottom + $lift + $wy1}] \
                    [expr {$origin + $wx2}] [expr {$bottom + $lift + $wy2}]
            }
        }

        # stubs from the diffusion terminals down and the gates up
        foreach terminal $terminals {
            lassign $terminal kind x y net pad
            stub ${kind}_$row $net $x [expr {$bottom + $y}]
            if {$pad eq ""} continue
            # lengthen a small drain or source pad to the metal1 minimum area
            lassign $pad origin lift box
            lassign $box px1 py1 px2 py2
            if {($px2 - $px1) * ($py2 - $py1) < 0.095} {
                draw metal1 [expr {$origin + $px1}] [expr {$bottom + $lift + $py1 - 0.12}] \
                    [expr {$origin + $px2}] [expr {$bottom + $lift + $py2}]
            }
        }
    }

    # one well rectangle for each run of slots on the same bulk net
    set runs {}
    foreach {net x1 y1 x2 y2} $well_boxes {
        if {[llength $runs] && [lindex $runs end 0] eq $net} {
            lassign [lindex $runs end] - a b c e
            lset runs end [list $net [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($e,$y2)}]]
        } else {
            lappend runs [list $net $x1 $y1 $x2 $y2]
        }
    }
    foreach run $runs {
        lassign $run net x1 y1 x2 y2
        draw nwell $x1 $y1 $x2 $y2
    }
}

# Draw the trunks with a via3 at each of their tracks
dict for {net xs} $trunks {
    set ys {}
    dict for {channel on_channel} $track_y {
        dict for {track_net t} $on_channel {
            if {$track_net eq $net || ($net eq $guard_net && [string match guard* $track_net])} {
                lappend ys [lindex $t 0]
            }
        }
    }
    set ys [lsort -real $ys]
    # a trunk that meets a single track keeps the metal4 minimum area
    set low [expr {min([lindex $ys 0] - 0.15, ([lindex $ys 0] + [lindex $ys end]) / 2.0 - 0.375)}]
    set high [expr {max([lindex $ys end] + 0.15, ([lindex $ys 0] + [lindex $ys end]) / 2.0 + 0.375)}]
    foreach x $xs {
        draw metal4 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
        foreach ty $ys {
            draw via3 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
        }
    }
}

# Label the ports on their tracks
set index 1
foreach net $ports {
    set found ""
    foreach channel $channels {
        if {[dict exists $track_y $channel $net]} { set found [dict get $track_y $channel $net]; break }
    }
    if {$found eq ""} { error "port $net has no track" }
    lassign $found ty x1 x2
    set x [expr {($x1 + $x2) / 2.0}]
    box values [on_grid [expr {$x - 0.1}]] [on_grid [expr {$ty - 0.1}]] [on_grid [expr {$x + 0.1}]] [on_grid [expr {$ty + 0.1}]]
    label $net c metal3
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
    puts "  $why: [llength $boxes], first at [lindex $boxes 0]"
}
if {$errors == 0} {
    gds write $out_dir/comparator.gds
    puts "comparator: wrote $out_dir/comparator.gds"
}
quit -noprompt
