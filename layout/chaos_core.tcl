# run by make layout: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

# map cell devices
# w is the total width, nf the fingers of a transistor or the rows a resistor is folded into;
# x is the device centre in um, and resistor rows count down from the gate channel. Devices
# in the upper row sit between the channel and the capacitor array with their gate up, so
# that x reaches them straight from the array
# name device         w     l     nf  placement         terminals: strips a and b, gate, body
set map_devices {
    m3   pfet_01v8_lvt  4     0.35  2   {mos -14}         {vdda y vc vdda}
    mb   pfet_01v8_lvt  3     0.35  3   {mos -11.5}       {vdda bias vc vdda}
    m1   nfet_01v8_lvt  0.84  0.35  1   {iso -3.8 upper}  {vdda y x y}
    m2   nfet_01v8_lvt  0.84  0.35  1   {mos 2.7 upper}   {source2 y x vss}
    ml   nfet_01v8_lvt  36    0.35  8   {mos 11.5}        {foot source3 bias vss}
    md   nfet_01v8_lvt  3     0.35  3   {mos 16}          {bias foot bias vss}
    mf   nfet_01v8      4     0.15  1   {mos 18.5}        {vss foot wake vss}
    rs   res_high_po    0.35  20    1   {res 36 1}        {source2 source3}
    rl2  res_high_po    0.35  100   2   {res 0.5 2}       {y load1}
    rl1  res_high_po    0.35  100   2   {res -2 4}        {load1 vdda}
}

# hold drivers
# name, kind, inputs, output; a gate's inputs run from the rail end of its series stack to
# the output end
set drivers {
    tk1  nand2  {trk presetfree}               trkn1
    tk2  nand2  {lowd selfree}                 idlen
    tk3  nor2   {trkn1 idlen}                  trkd
    tk4  seen   {trkd trkd trkd}               trkfree
    pr1  nand2  {preset trkfree}               presetn1
    pr2  nor2   {presetn1 idlen}               presetd
    pr3  seen   {presetd presetd presetd}      presetfree
    sk1  nand3  {lift trkfree presetfree}      stackn1
    sk2  nand2  {stackn1 selfree}              stack
    sk3  inv    stack                          stackb
    bb1  nor2   {stack highd}                  low
    bb2  nor2   {stackb lowd}                  high
    bb3  seen   {low low low}                  lowb
    bb4  inv    lowb                           lowd
    bb5  seen   {high high high}               highb
    bb6  inv    highb                          highd
    sl1  nand2  {sel highd}                    seln1
    sl4  nor2   {seln1 seln2}                  selon
    sl5  inv    selon                          selb
    sl6  inv    selb                           seld
    sl7  seen   {seld seld seld}               selfree
}

# drivers of the pair, drawn beside hold a's; they reach a hold's own net as NET_a or NET_b
set pair_drivers {
    sg1  nand2  {trkfree_a trkfree_b}          tracking
    sg2  nand2  {tracking sample}              keep
    sg3  nand2  {lclk keep}                    release
    sg4  inv    release                        releaseb
    sg5  inv    releaseb                       sample
    sg6  seen   {sample sample sample}         sampled
    sg7  inv    sampled                        sampling
    sl2a nand2  {sampling selfree_a}           sampleok_a
    sl2b nand2  {sampling selfree_b}           sampleok_b
    sl3a nand2  {selfree_b sampleok_a}         seln2_a
    sl3b nand2  {selfree_a sampleok_b}         seln2_b
}

# ports of each hold, named NET_a and NET_b at the top, and of the pair
set hold_ports {trk sel lift}
set pair_ports {preset lclk sample}

# gate kinds: the stack in series (n for nand, p for nor), inputs, nfet and pfet widths
set gate_kinds {
    inv    {n 1 0.42 0.84}
    nand2  {n 2 0.84 0.84}
    nand3  {n 3 1.26 0.84}
    nor2   {p 2 0.42 0.84}
    nor3   {p 3 0.42 2.52}
    seen   {p 3 0.42 0.42}
}

set out build/layout
file mkdir $out
snap internal

# drawing
# every coordinate is in um; xs and xo mirror and shift in x, yo shifts in y
set xs 1
set xo 0
set yo 0

proc um {v} { return [format %.3fum $v] }
proc tx {x} { return [expr {$::xo + $::xs * $x}] }
proc ty {y} { return [expr {$::yo + $y}] }

proc rect {layer x1 y1 x2 y2} {
    set a [tx $x1]
    set b [tx $x2]
    if {$a > $b} { lassign [list $b $a] a b }
    box values [um $a] [um [ty [expr {min($y1, $y2)}]]] [um $b] [um [ty [expr {max($y1, $y2)}]]]
    paint $layer
}

proc hwire {layer w y x1 x2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer w x y1 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# vias, centred; m1 and m2 take their long enclosure along dir (v or h)
proc via1 {x y {m1 v} {m2 v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach layer {m1 m2} dir [list $m1 $m2] {
        if {$dir eq "v"} {
            rect $layer [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        } else {
            rect $layer [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        }
    }
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.36}] [expr {$y - 0.17}] [expr {$x + 0.36}] [expr {$y + 0.17}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
}

# m4 down to m2, or to m1, on an m3 pad of the minimum area
proc stack {x y {bottom m2}} {
    via3 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
    via2 $x $y
    if {$bottom eq "m1"} {
        via1 $x $y
    }
}

# li to m1 over a contact row of length len along dir
proc mcon {x y len dir} {
    set h [expr {$len / 2.0}]
    if {$dir eq "h"} {
        rect viali [expr {$x - $h}] [expr {$y - 0.085}] [expr {$x + $h}] [expr {$y + 0.085}]
        rect m1 [expr {$x - $h - 0.06}] [expr {$y - 0.115}] [expr {$x + $h + 0.06}] [expr {$y + 0.115}]
    } else {
        rect viali [expr {$x - 0.085}] [expr {$y - $h}] [expr {$x + 0.085}] [expr {$y + $h}]
        rect m1 [expr {$x - 0.115}] [expr {$y - $h - 0.06}] [expr {$x + 0.115}] [expr {$y + $h + 0.06}]
    }
}

# tap strip with li and m1 along it; kind psub or nsub
proc tapstrip {kind x1 x2 y} {
    set contact [expr {$kind eq "psub" ? "psc" : "nsc"}]
    set implant [expr {$kind eq "psub" ? "psd" : "nsd"}]
    rect $implant [expr {$x1 - 0.25}] [expr {$y - 0.25}] [expr {$x2 + 0.25}] [expr {$y + 0.25}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect viali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect m1 [expr {$x1 - 0.06}] [expr {$y - 0.17}] [expr {$x2 + 0.06}] [expr {$y + 0.17}]
}

proc tapstrip_v {kind x y1 y2} {
    set contact [expr {$kind eq "psub" ? "psc" : "nsc"}]
    set implant [expr {$kind eq "psub" ? "psd" : "nsd"}]
    rect $implant [expr {$x - 0.25}] [expr {$y1 - 0.25}] [expr {$x + 0.25}] [expr {$y2 + 0.25}]
    rect $contact [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    rect viali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect m1 [expr {$x - 0.17}] [expr {$y1 - 0.06}] [expr {$x + 0.17}] [expr {$y2 + 0.06}]
}

# kit devices, one cell for each set of parameters
proc device {type params} {
    set name $type
    foreach {key value} $params { append name _$key[string map {. p} $value] }
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] $params]
        load chaos_core -silent
    }
    return $name
}

proc place {cell x y {orient 0}} {
    if {$::xs < 0} {
        # the hold cells only are mirrored, and they are all upright
        set orient h
    }
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um [tx $x]] [um [ty $y]]
}

# a transistor of nf fingers, w in all, in its own slot; its pins are left in
# ::terms(NAME.a|b|g), strips a and b alternating from the left, and the gate contacts of
# side gate (up or down) joined in one bar
proc mos {name type w l nf x y gate} {
    if {$nf > 1 && $l < 0.26} {
        # the kit interleaves the gate contacts of short fingers between both ends
        error "$name: fingers need l of at least 0.26 um"
    }
    place [device $type [list w [format %g [expr {double($w) / $nf}]] l $l nf $nf guard 0]] $x $y
    set pitch [expr {$l + 0.29}]
    set gy [expr {double($w) / $nf / 2.0 + ([string match p* $type] ? 0.32 : 0.275)}]
    foreach term {a b g} { set ::terms($name.$term) {} }
    for {set k 0} {$k <= $nf} {incr k} {
        set term [expr {$k % 2 ? "b" : "a"}]
        set ::pin($name.$k) [list [expr {$x + ($k - $nf / 2.0) * $pitch}] $y]
        via1 {*}$::pin($name.$k)
        lappend ::terms($name.$term) $name.$k
    }
    set half [expr {($nf - 1) * $pitch / 2.0 + 0.145}]
    foreach side {up down} {
        set yg [expr {$side eq "up" ? $y + $gy : $y - $gy}]
        if {$side eq $gate} {
            rect m1 [expr {$x - $half}] [expr {$yg - 0.13}] [expr {$x + $half}] [expr {$yg + 0.13}]
            set ::pin($name.g) [list $x $yg]
            via1 $x $yg h h
            lappend ::terms($name.g) $name.g
        } else {
            # the kit's contact pads on the unused end are under the minimum metal area
            set y0 [expr {$side eq "up" ? $yg - 0.115 : $yg - 0.185}]
            rect m1 [expr {$x - $half}] $y0 [expr {$x + $half}] [expr {$y0 + 0.3}]
        }
    }
}

# a resistor along x; pins a (left) and b (right) on its end contacts, which get their via
# only where a track takes them
proc res {name w l x y} {
    set kind [dict get {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} $w]
    place [device res_high_po_$kind [list w $w l $l guard 0]] $x $y 90
    set end [expr {$l / 2.0 + 1.08}]
    set ::pin($name.a) [list [expr {$x - $end}] $y]
    set ::pin($name.b) [list [expr {$x + $end}] $y]
    foreach side {a b} {
        lassign $::pin($name.$side) px py
        rect m1 [expr {$px - 0.5}] [expr {$py - 0.18}] [expr {$px + 0.5}] [expr {$py + 0.18}]
    }
}

# a channel track: pins drop to it on m2, risers leave it on m4
proc track {y pins {extra {}}} {
    set spots $extra
    foreach p $pins {
        lassign $::pin($p) px py
        vwire m2 0.2 $px $py $y
        via2 $px $y
        lappend spots $px
    }
    set x1 [tcl::mathfunc::min {*}$spots]
    set x2 [expr {max([tcl::mathfunc::max {*}$spots], $x1 + 0.8)}]
    hwire m3 0.34 $y $x1 $x2
}

proc riser {x y1 y2 {ends {1 1}}} {
    vwire m4 0.3 $x $y1 $y2
    if {[lindex $ends 0]} { via3 $x $y1 }
    if {[lindex $ends 1]} { via3 $x $y2 }
}

# a net name for the extraction, on a node that has no port
proc mark {name layer x y} {
    box values [um [expr {[tx $x] - 0.1}]] [um [ty [expr {$y - 0.1}]]] [um [expr {[tx $x] + 0.1}]] [um [ty [expr {$y + 0.1}]]]
    label $name c $layer
}

proc terminal {name layer x y} {
    set w 0.3
    box values [um [expr {[tx $x] - $w / 2}]] [um [ty [expr {$y - $w / 2}]]] [um [expr {[tx $x] + $w / 2}]] [um [ty [expr {$y + $w / 2}]]]
    label $name c $layer
    port make
}

# capacitor array
# capm centres of the 4 x 4 units; the hold units are the inner four, with dummies around
# them. The left half is mirrored so that every unit's bottom-plate contact faces outwards,
# and the centre gaps are wide enough for m3 pads 1.34 um from every capm
set unit 11
set columns {-22.16 -7.3 7.3 22.16}
set rows {-20.7 -7.3 7.3 20.7}
set units {1,2 a.1 2,2 b.1 1,1 b.2 2,1 a.2}
set array_centre 31.0

proc capacitors {} {
    global columns rows units unit map_tracks array_centre
    set cap [device cap_mim_m3_1 [list w $unit l $unit]]
    foreach column {0 1 2 3} cx $columns {
        set s [expr {$cx < 0 ? -1 : 1}]
        foreach row {0 1 2 3} cy $rows {
            # the kit's cell has its capm 0.73 um off its origin, away from the contact
            place $cap [expr {$cx + $s * 0.73}] $cy [expr {$s > 0 ? 0 : "h"}]
            if {![dict exists $units $column,$row]} {
                # dummy: both plates on the m4 ring, which is tied to vss
                rect m4 [expr {$cx + $s * 5.1}] [expr {$cy - 2}] [expr {$cx + $s * 6.9}] [expr {$cy + 2}]
            }
        }
    }
    set left [lindex $columns 0]
    set right [lindex $columns end]
    set bottom [lindex $rows 0]
    set top [lindex $rows end]
    vwire m4 1.0 $left $bottom $top
    vwire m4 1.0 $right $bottom $top
    hwire m4 1.0 $top $left $right

    # x leaves the array between the two halves of the bottom side
    hwire m4 1.0 $bottom $left -1.0
    hwire m4 1.0 $bottom 1.0 $right

    # ring to the vss track under the array, through a dummy's bottom plate
    vwire m3 0.5 $left [expr {$bottom - 3.5}] [expr {[dict get $map_tracks vss] - $array_centre}]
}

# switches under the centre of the array
# hold a's frame: its u1 is the upper left unit and its u2 the lower right one, so the
# devices on u2's nodes sit right of the centre line and those on u1's left of it; hold b is
# the mirror image. Strips a and b are left and right in this frame
# name type w x gate a b
set switches {
    msp   pfet_01v8  0.42  1.0    selb     x        top2
    msn   nfet_01v8  0.42  2.4    seld     top2     x
    mk    nfet_01v8  0.42  3.8    high     top1     bottom2
    mr    nfet_01v8  0.42  5.2    low      bottom2  vss
    mt2   nfet_01v8  0.84  6.6    trkd     y        top2
    mtd2  nfet_01v8  0.42  8.0    trkfree  top2     top2
    mp2   nfet_01v8  0.42  9.4    presetd  top2     vstart
    mt1   nfet_01v8  0.84  -12.2  trkd     top1     y
    mtd1  nfet_01v8  0.42  -13.6  trkfree  top1     top1
    mp1   nfet_01v8  0.42  -15.0  presetd  vstart   top1
    mbl   nfet_01v8  0.42  -16.4  low      bottom1  vss
    mbh   nfet_01v8  0.42  -17.8  high     vshift   bottom1
}
set substrate_tap -10.8
set switch_bottom 2.0

# plate nodes: strips joined on m1 beside the diffusion, pads taking a top plate down from
# its m4 at the centre of the gap, and the bottom plates taken down outside the capm on the
# contact side, whose m2 then runs under the plate's own m3
set plate_joins {top2 {1.22 2.18} bottom2 {4.02 4.98} top2 {6.82 9.18} top1 {-14.78 -12.42} bottom1 {-17.58 -16.62}}
set plate_pads {top2 {1.7 -1} top2 {7.3 -1} top1 {-13.9 1} top1 {-3.1 1}}
set x_pad_y 1.75
set bottom2_drop {13.2 -1.85 4.5}
set bottom1_drop {-13.2 1.85 -17.1}

# upper channel under the array: shared nets, then each hold's drive nets on alternate
# tracks; over the logic the other hold's tracks take the logic's own nets
set shared_tracks {vss 4.0 dvdd 4.8 y 5.6 vstart 6.4 vshift 7.2}
set track_base 8.0
set track_pitch 0.8
set drive_nets {}
foreach {name type w x gate a b} $switches {
    if {$gate ni $drive_nets} {
        lappend drive_nets $gate
    }
}

# risers from the map channel, the dvdd riser, the change from m3 to m2 and the logic's end
set risers {vss -30.2 y -31.0 vstart -31.8 vshift -32.6}
set dvdd_riser -33.4
set track_change -34.2
set logic_end -35.6
set column_pitch 1.4

# logic rows, nfets on top
set vss_rail 3.3

# lines across the top that join the holds' risers, clear of the array's capm
set join_floor 28.4

proc switch_device {name type w x} {
    global switch_bottom
    set top [expr {$switch_bottom + $w}]
    place [device $type [list w $w l 0.15 nf 1 guard 0 topc 0 botc 0]] $x [expr {$switch_bottom + $w / 2.0}]

    # gate contact on the outward side, clear of both strips
    set px [expr {$x + ($x < 0 ? -0.7 : 0.7)}]
    set py [expr {$top + 0.4}]
    rect poly [expr {$x - 0.075}] $top [expr {$x + 0.075}] [expr {$py + 0.165}]
    rect poly [expr {min($x - 0.075, $px - 0.165)}] [expr {$py - 0.165}] [expr {max($x + 0.075, $px + 0.165)}] [expr {$py + 0.165}]
    rect pc [expr {$px - 0.085}] [expr {$py - 0.085}] [expr {$px + 0.085}] [expr {$py + 0.085}]
    rect li [expr {$px - 0.085}] [expr {$py - 0.165}] [expr {$px + 0.085}] [expr {$py + 0.165}]
    mcon $px $py 0.17 v
    set strip [expr {$switch_bottom + 0.21}]
    set ::pin($name.a) [list [expr {$x - 0.22}] $strip]
    set ::pin($name.b) [list [expr {$x + 0.22}] $strip]
    set ::pin($name.g) [list $px $py]
}

# one logic gate, a column for each input: its pins go to pins(net), as points
proc logic_gate {name kind inputs output first frame pinsVar} {
    upvar $pinsVar pins
    lassign [dict get $::gate_kinds $kind] series count wn wp
    if {[llength $inputs] != $count} {
        error "$name: $kind takes $count inputs"
    }
    dict with frame {}
    set yn [expr {$ndiff_bottom + $wn / 2.0}]
    set yp [expr {$pdiff_top - $wp / 2.0}]
    foreach input $inputs j [lsearch -all $inputs *] {
        set x [expr {$first + $j * $::column_pitch}]
        place [device nfet_01v8 [list w $wn l 0.15 nf 1 guard 0 topc 0 botc 0]] $x $yn
        place [device pfet_01v8 [list w $wp l 0.15 nf 1 guard 0 topc 0 botc 0]] $x $yp
        rect poly [expr {$x - 0.075}] [expr {$pdiff_top + 0.12}] [expr {$x + 0.075}] [expr {$ndiff_bottom - 0.12}]

        # gate contact
        set px [expr {$x + 0.7}]
        rect poly [expr {$x - 0.075}] [expr {$pin_zone - 0.165}] [expr {$px + 0.165}] [expr {$pin_zone + 0.165}]
        rect pc [expr {$px - 0.085}] [expr {$pin_zone - 0.085}] [expr {$px + 0.085}] [expr {$pin_zone + 0.085}]
        rect li [expr {$px - 0.085}] [expr {$pin_zone - 0.165}] [expr {$px + 0.085}] [expr {$pin_zone + 0.165}]
        mcon $px $pin_zone 0.17 v
        via1 $px $pin_zone
        dict lappend pins $input [list $px $pin_zone]

        # strips: the series stack runs from its rail through the mid nodes to the output,
        # and each parallel device has one strip on its rail and one on the output
        foreach type {n p} y [list $yn $yp] rail {vss dvdd} {
            if {$type eq $series} {
                set left [expr {$j == 0 ? $rail : "(mid)"}]
                set right [expr {$j == $count - 1 ? $output : "(mid)"}]
            } else {
                set left [expr {$j == 0 ? $output : $rail}]
                set right [expr {$j == 0 ? $rail : $output}]
            }
            foreach net [list $left $right] sx [list [expr {$x - 0.22}] [expr {$x + 0.22}]] {
                switch -- $net {
                    vss { rect m1 [expr {$sx - 0.115}] $y [expr {$sx + 0.115}] $vss_rail }
                    dvdd { rect m1 [expr {$sx - 0.115}] $dvdd_rail [expr {$sx + 0.115}] $y }
                    (mid) {
                        if {$sx < $x} {
                            hwire m1 0.2 $y [expr {$sx - $::column_pitch + 0.44}] $sx
                        }
                    }
                    default {
                        via1 $sx $y
                        dict lappend pins $net [list $sx $y]
                    }
                }
            }
        }
    }
    return [expr {$first + $count * $::column_pitch}]
}

# the gates drawn beside a hold, with the pair's references to hold a's nets made local
proc hold_gates {side} {
    global drivers pair_drivers
    set gates $drivers
    if {$side eq "a"} {
        foreach {name kind inputs output} $pair_drivers {
            set local {}
            foreach net [concat $inputs [list $output]] {
                lappend local [expr {[regexp {^(.+)_a$} $net -> base] ? $base : $net}]
            }
            lappend gates $name $kind [lrange $local 0 end-1] [lindex $local end]
        }
    }
    return $gates
}

# nets of a hold that reach the join lines: the pair's ports and hold b's nets that the
# pair's gates use
proc hold_joins {side nets} {
    global pair_drivers pair_ports
    set joins {}
    foreach net $nets {
        if {$net in $pair_ports} {
            dict set joins $net $net
        }
    }
    if {$side eq "b"} {
        foreach {name kind inputs output} $pair_drivers {
            foreach net [concat $inputs [list $output]] {
                if {[regexp {^(.+)_b$} $net -> base] && $base in $nets} {
                    dict set joins $base $net
                }
            }
        }
    } else {
        foreach net $nets {
            if {[string match *_b $net]} {
                dict set joins $net $net
            }
        }
    }
    return $joins
}

# nets of a list of gates, in order of use
proc gate_nets {gates} {
    set nets {}
    foreach {name kind inputs output} $gates {
        foreach net [concat $inputs [list $output]] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# tracks of a hold: shared, its drive nets on its own alternate tracks, then the logic's
# other nets on the other hold's tracks and above
proc hold_tracks {side} {
    global shared_tracks drive_nets track_base track_pitch
    set parity [expr {$side eq "a" ? 0 : 1}]
    set tracks $shared_tracks
    set free {}
    set k 0
    foreach net $drive_nets {
        dict set tracks $net [expr {$track_base + (2 * $k + $parity) * $track_pitch}]
        lappend free [expr {$track_base + (2 * $k + 1 - $parity) * $track_pitch}]
        incr k
    }
    set next [expr {$track_base + 2 * $k * $track_pitch}]
    foreach net [gate_nets [hold_gates $side]] {
        if {![dict exists $tracks $net]} {
            if {[llength $free]} {
                set free [lassign $free y]
            } else {
                set y $next
                set next [expr {$next + $track_pitch}]
            }
            dict set tracks $net $y
        }
    }
    return $tracks
}

proc hold {side} {
    global switches switch_bottom plate_joins plate_pads x_pad_y bottom2_drop bottom1_drop \
        risers dvdd_riser track_change logic_end column_pitch vss_rail gate_kinds map_tracks \
        array_centre join_lines port_edge hold_ports
    unset -nocomplain ::pin
    set legs [dict create]

    # switches
    foreach {name type w x gate a b} $switches {
        switch_device $name $type $w $x
        dict lappend legs $gate $::pin($name.g)
        foreach strip {a b} net [list $a $b] {
            if {$net ni {top1 top2 bottom1 bottom2 x}} {
                dict lappend legs $net $::pin($name.$strip)
            }
        }
    }
    set strip [expr {$switch_bottom + 0.21}]

    # select pfets: one well across the centre, tapped above them, away from x
    rect nwell -0.1 [expr {$switch_bottom - 0.45}] 1.6 [expr {$switch_bottom + 2.0}]
    tapstrip_v nsub 0 [expr {$switch_bottom + 1.1}] [expr {$switch_bottom + 1.5}]
    dict lappend legs dvdd [list 0 [expr {$switch_bottom + 1.5}]]

    # substrate tap between the hold's two groups, within reach of the other hold's
    # select nfet
    set tap $::substrate_tap
    tapstrip_v psub $tap $switch_bottom [expr {$switch_bottom + 0.6}]
    dict lappend legs vss [list $tap [expr {$switch_bottom + 0.6}]]

    # plate nodes
    foreach {net span} $plate_joins {
        hwire m1 0.2 $strip {*}$span
    }
    foreach {net pad} $plate_pads {
        lassign $pad x dir
        # the stub runs along the gap to a point inside the plate's m4, which ends 2 um off
        # the centre lines and 11.6 um out
        set anchor [expr {($x < 0 ? -1 : 1) * min(max(abs($x), 2.3), 11.3)}]
        hwire m4 0.4 0 $x $anchor
        vwire m4 0.4 $anchor 0 [expr {$dir * 2.2}]
        stack $x 0 m1
        mark ${net}_$side m4 $x [expr {$dir * 1.2}]
    }
    foreach {net pad} $plate_pads {
        lassign $pad x
        if {$x != -3.1} {
            vwire m1 0.26 $x 0 $strip
        }
    }

    # u1's top plate crosses the centre line to the stacking switch, hold a's above the
    # pads in the gap and hold b's below them
    set cross [expr {$side eq "a" ? 0.5 : -0.55}]
    vwire m1 0.26 -3.1 0 $cross
    via1 -3.1 $cross v h
    hwire m2 0.2 $cross -3.1 3.58
    via1 3.58 $cross v h
    vwire m1 0.26 3.58 $cross $strip

    # x between the select gates, and up to m4 on the centre line
    hwire m2 0.26 $x_pad_y 0 2.62
    foreach x {0.78 2.62} {
        via1 $x $x_pad_y v h
        vwire m1 0.26 $x $x_pad_y $strip
    }
    via3 0 $x_pad_y
    rect m3 -0.3 [expr {$x_pad_y - 0.25}] 0.3 [expr {$x_pad_y + 0.25}]
    via2 0 $x_pad_y

    # bottom plates
    foreach net {bottom2 bottom1} drop [list $bottom2_drop $bottom1_drop] {
        lassign $drop x y join
        via2 $x $y
        hwire m2 0.26 $y $x $join
        via1 $join $y v h
        vwire m1 0.26 $join $y $strip
        mark ${net}_$side m3 $x $y
    }

    # logic
    set pins [dict create]
    set list [hold_gates $side]
    set frame [logic_frame $list]
    set count 0
    foreach {name kind inputs output} $list {
        incr count [lindex [dict get $gate_kinds $kind] 1]
    }
    set first_column [expr {$logic_end - ($count - 1) * $column_pitch}]
    set x $first_column
    foreach {name kind inputs output} $list {
        set x [logic_gate $name $kind $inputs $output $x $frame pins]
    }
    set last_column [expr {$x - $column_pitch}]
    dict with frame {}
    tapstrip nsub [expr {$first_column - 0.4}] $last_column $dvdd_rail
    tapstrip psub [expr {$first_column - 0.4}] [expr {[dict get $risers vss] + 0.3}] $vss_rail
    rect nwell [expr {$first_column - 0.85}] [expr {$dvdd_rail - 0.45}] [expr {$last_column + 0.55}] [expr {$pdiff_top + 0.42}]
    hwire m1 0.34 $dvdd_rail $last_column [expr {$dvdd_riser + 0.2}]

    # tracks
    set tracks [hold_tracks $side]

    foreach net [dict keys $tracks] {
        set y [dict get $tracks $net]
        set low {}
        set high {}
        if {[dict exists $pins $net]} {
            foreach p [dict get $pins $net] {
                lassign $p px py
                vwire m2 0.2 $px $py $y
                via2 $px $y
                lappend low $px
            }
        }
        if {[dict exists $legs $net]} {
            foreach p [dict get $legs $net] {
                lassign $p px py
                vwire m1 0.26 $px $py $y
                via1 $px $y v h
                lappend high $px
            }
        }
        if {[dict exists $risers $net]} {
            set rx [dict get $risers $net]
            riser $rx [expr {[dict get $map_tracks $net] - $array_centre}] $y
            via2 $rx $y
            lappend high $rx
        }
        if {$net eq "dvdd"} {
            lappend high $dvdd_riser
        }
        if {[llength $low] && [llength $high]} {
            lappend low $track_change
            lappend high $track_change
            via2 $track_change $y
        }
        if {[llength $low]} {
            set x1 [tcl::mathfunc::min {*}$low]
            hwire m3 0.34 $y $x1 [expr {max([tcl::mathfunc::max {*}$low], $x1 + 0.8)}]
        }
        if {[llength $high]} {
            hwire m2 0.26 $y [tcl::mathfunc::min {*}$high] [tcl::mathfunc::max {*}$high]
        }
    }

    # rails to their risers
    set vx [dict get $risers vss]
    via1 $vx $vss_rail h v
    via2 $vx $vss_rail
    via3 $vx $vss_rail
    riser $dvdd_riser $dvdd_rail [dict get $join_lines dvdd]
    lappend ::join_spots(dvdd) [tx $dvdd_riser]
    via1 $dvdd_riser $dvdd_rail h v
    via2 $dvdd_riser $dvdd_rail
    via2 $dvdd_riser [dict get $tracks dvdd]
    via3 $dvdd_riser [dict get $tracks dvdd]

    # risers to the top edge and to the join lines, each from a pin clear of the others
    set joins [hold_joins $side [dict keys $pins]]
    set used {}
    foreach net [dict keys $pins] {
        if {$net ni $hold_ports && ![dict exists $joins $net]} {
            continue
        }
        set x {}
        foreach p [dict get $pins $net] {
            set px [lindex $p 0]
            if {[lsearch -exact [lmap u $used {expr {abs($u - $px) < 0.7}}] 1] < 0} {
                set x $px
                break
            }
        }
        if {$x eq ""} {
            error "$net: no pin clear of the other risers"
        }
        lappend used $x
        set y [dict get $tracks $net]
        if {$net in $hold_ports} {
            riser $x $y $port_edge {1 0}
            terminal ${net}_$side m4 $x $port_edge
        } else {
            set line [dict get $joins $net]
            riser $x $y [dict get $join_lines $line]
            lappend ::join_spots($line) [tx $x]
        }
    }
}

# rows of the logic, from the widest devices of the gates drawn
proc logic_frame {gates} {
    global vss_rail gate_kinds
    set wn 0
    set wp 0
    foreach {name kind inputs output} $gates {
        set spec [dict get $gate_kinds $kind]
        set wn [expr {max($wn, [lindex $spec 2])}]
        set wp [expr {max($wp, [lindex $spec 3])}]
    }
    set ndiff_bottom [expr {$vss_rail - 0.6 - $wn}]
    set pdiff_top [expr {$ndiff_bottom - 1.2}]
    return [dict create vss_rail $vss_rail ndiff_bottom $ndiff_bottom \
                pin_zone [expr {$ndiff_bottom - 0.6}] pdiff_top $pdiff_top \
                dvdd_rail [expr {$pdiff_top - $wp - 0.6}]]
}

# map cell
# y has wider spaces, with vss and vdda beside it to keep it off the ladder's taps
set map_tracks {
    vss -3.4 y -4.4 vdda -5.8 vshift -6.6 vstart -7.4 bias -8.2 source2 -9.0
    source3 -9.8 foot -10.6
}
set gate_tracks {vc -18.8 wake -19.6 bias -20.4}
set channel_links {bias 17.3}
set device_y -14.0
set upper_y 1.2
set resistor_y -21.8
set resistor_pitch 1.6
set bottom_ports {vss -5.5 vdda -4.5 vstart -3.5 vshift -2.5 y -1.5 vc -9.5 wake 21.0}

# returns the y of the m4 bar that joins the gates on x, which passes x = 0
proc map_cell {} {
    global map_devices map_tracks gate_tracks channel_links device_y upper_y resistor_y \
        resistor_pitch bottom_ports pin terms risers columns
    unset -nocomplain ::pin ::terms
    set nets [dict create]
    set gates [dict create]
    set last_row 0
    set spans {pfet {} nfet {}}
    foreach {name type w l nf placement terminals} $map_devices {
        lassign $placement kind x row
        switch $kind {
            mos - iso {
                set y [expr {$row eq "upper" ? $upper_y : $device_y}]
                mos $name $type $w $l $nf $x $y [expr {$row eq "upper" ? "up" : "down"}]
                lassign $terminals a b g body
                dict lappend nets $a {*}$terms($name.a)
                dict lappend nets $b {*}$terms($name.b)
                dict lappend gates $g {*}$terms($name.g)
                set half [expr {$nf * ($l + 0.29) / 2.0 + 0.145}]
                set well [string range $type 0 3]
                if {$kind eq "mos"} {
                    # devices outside the isolated well share one well or substrate tap
                    if {$body ne [dict get {pfet vdda nfet vss} $well]} {
                        error "$name: a body on $body needs a well of its own"
                    }
                    if {$row eq "upper"} {
                        set tap [expr {$x - $half - 0.6}]
                        tapstrip_v psub $tap [expr {$y - 0.6}] [expr {$y + 0.6}]
                        set pin($name.tap) [list $tap [expr {$y - 0.5}]]
                        via1 {*}$pin($name.tap)
                        dict lappend nets vss $name.tap
                    } else {
                        dict lappend spans $well [expr {$x - $half}] [expr {$x + $half}]
                    }
                }
                if {$kind eq "iso"} {
                    # isolated p-well: deep n-well with its n-well ring on vdda, body tapped inside
                    set box [list [expr {$x - 3.3}] [expr {$y - 2.8}] [expr {$x + 2.3}] [expr {$y + 2.8}]]
                    box values {*}[lmap v $box {um $v}]
                    sky130::deep_nwell_draw
                    set ring_y [expr {[lindex $box 3] + 0.03}]
                    mcon [expr {$x + 1.5}] $ring_y 0.5 h
                    set pin($name.ring) [list [expr {$x + 1.5}] $ring_y]
                    via1 {*}$pin($name.ring) h v
                    dict lappend nets vdda $name.ring
                    set tap [expr {$x - 1.5}]
                    tapstrip_v psub $tap [expr {$y - 0.6}] [expr {$y + 0.6}]
                    set pin($name.body) [list $tap [expr {$y - 0.5}]]
                    via1 {*}$pin($name.body)
                    dict lappend nets $body $name.body
                }
            }
            res {
                # folded rows joined at alternate ends
                set seg [expr {double($l) / $nf}]
                for {set k 0} {$k < $nf} {incr k} {
                    set r [expr {$row + $k}]
                    res $name.$k $w [format %g $seg] $x [expr {$resistor_y - ($r - 1) * $resistor_pitch}]
                    set last_row [expr {max($last_row, $r)}]
                    if {$k > 0} {
                        set side [expr {$k % 2 ? "b" : "a"}]
                        lassign $pin($name.[expr {$k - 1}].$side) x1 y1
                        lassign $pin($name.$k.$side) x2 y2
                        vwire m1 0.3 $x1 $y1 $y2
                    }
                }
                lassign $terminals a b
                dict lappend nets $a $name.0.a
                dict lappend nets $b $name.[expr {$nf - 1}].[expr {$nf % 2 ? "b" : "a"}]
            }
        }
    }

    # well of the pfets with its tap on the left, substrate tap rail under the nfets
    set left [tcl::mathfunc::min {*}[dict get $spans pfet]]
    set right [tcl::mathfunc::max {*}[dict get $spans pfet]]
    set tap [expr {$left - 0.7}]
    rect nwell [expr {$tap - 0.45}] [expr {$device_y - 1.4}] [expr {$right + 0.3}] [expr {$device_y + 1.4}]
    tapstrip_v nsub $tap [expr {$device_y - 0.6}] [expr {$device_y + 0.6}]
    set pin(well.tap) [list $tap [expr {$device_y + 0.5}]]
    via1 {*}$pin(well.tap)
    dict lappend nets vdda well.tap
    set left [expr {[tcl::mathfunc::min {*}[dict get $spans nfet]] - 0.2}]
    set right [expr {[tcl::mathfunc::max {*}[dict get $spans nfet]] + 0.2}]
    set rail [expr {$device_y - 3.5}]
    tapstrip psub $left $right $rail
    set pin(sub.tap) [list [expr {$left - 0.2}] $rail]
    via1 {*}$pin(sub.tap) h v
    dict lappend nets vss sub.tap

    # links between resistors in series; only nets on a track are taken up
    foreach net [dict keys $nets] {
        set ends [lsearch -all -inline -glob [dict get $nets $net] r*]
        if {[llength $ends] == 2 && ![dict exists $map_tracks $net]} {
            lassign $pin([lindex $ends 0]) x1 y1
            lassign $pin([lindex $ends 1]) x2 y2
            vwire m1 0.3 $x1 $y1 $y2
            hwire m1 0.3 $y2 $x1 $x2
            dict unset nets $net
        }
    }

    # channels
    foreach p [lsearch -all -inline -glob [concat {*}[dict values $nets]] r*] {
        via1 {*}$pin($p) h h
    }
    foreach {net y} $map_tracks {
        set extra [lmap {name x} [concat $bottom_ports $channel_links] {expr {$name eq $net ? $x : [continue]}}]
        if {[dict exists $risers $net]} {
            lappend extra [dict get $risers $net] [expr {-[dict get $risers $net]}]
        }
        if {$net eq "vss"} { lappend extra [lindex $columns 0] }
        track $y [expr {[dict exists $nets $net] ? [dict get $nets $net] : {}}] $extra
    }
    foreach {net y} $gate_tracks {
        set extra [lmap {name x} [concat $bottom_ports $channel_links] {expr {$name eq $net ? $x : [continue]}}]
        track $y [dict get $gates $net] $extra
    }
    foreach {net x} $channel_links {
        riser $x [dict get $map_tracks $net] [dict get $gate_tracks $net]
    }

    # x: the gates joined on m4, clear of the devices' own nets
    set tops [lmap p [dict get $gates x] {lindex $pin($p) 1}]
    set bar [tcl::mathfunc::max {*}$tops]
    set spots {0}
    foreach p [dict get $gates x] {
        lassign $pin($p) px py
        via2 $px $py
        via3 $px $py
        vwire m4 0.3 $px $py $bar
        lappend spots $px
    }
    hwire m4 0.3 $bar [tcl::mathfunc::min {*}$spots] [tcl::mathfunc::max {*}$spots]

    # ports at the bottom edge
    set edge [expr {$resistor_y - $last_row * $resistor_pitch}]
    foreach {net x} $bottom_ports {
        set y [expr {[dict exists $gate_tracks $net] ? [dict get $gate_tracks $net] : [dict get $map_tracks $net]}]
        riser $x $y $edge {1 0}
        terminal $net m4 $x $edge
    }
    return $bar
}

# core
load chaos_core -silent
set bar [map_cell]
set yo $array_centre
capacitors

# join lines above the highest track of either hold
set top 0
set lines {dvdd}
foreach side {a b} {
    set tracks [hold_tracks $side]
    set top [expr {max($top, [tcl::mathfunc::max {*}[dict values $tracks]])}]
    set pins [gate_nets [hold_gates $side]]
    foreach {net line} [hold_joins $side $pins] {
        if {$line ni $lines} {
            lappend lines $line
        }
    }
}
set y [expr {max($join_floor, $top + 1.2)}]
set join_lines {}
foreach line $lines {
    dict set join_lines $line $y
    set y [expr {$y + 0.8}]
}
set port_edge $y

foreach side {a b} sign {1 -1} {
    set xs $sign
    hold $side
    set xs 1
}
foreach {line y} $join_lines {
    set x1 [tcl::mathfunc::min {*}$join_spots($line)]
    set x2 [expr {max([tcl::mathfunc::max {*}$join_spots($line)], $x1 + 0.8)}]
    hwire m3 0.3 $y $x1 $x2
    if {$line eq "dvdd" || $line in $pair_ports} {
        terminal $line m3 [expr {($x1 + $x2) / 2.0}] $y
    }
}

# x runs alone down the centre line from the select gates to the gates of m1 and m2
set yo 0
vwire m4 0.3 0 $bar [expr {$array_centre + $x_pad_y}]
terminal x m4 0 [expr {$bar + 1.0}]

# output
select top cell
puts "chaos_core size [join [lmap v [box size] {format %.2f [expr {$v * 0.005}]}] " x "] um"
gds write $out/chaos_core.gds
cd $out
writeall force

# node capacitance
# the flat extraction's coupling and substrate capacitances, summed for each node, at the
# typical and the low capacitance of the wiring; the substrate is tied to vss, so vss counts
# as ground. A plate's load leaves out its own unit's other plate, which only adds to the
# unit, and for the stack's middle nodes the node across the stacking switch
proc node_capacitance {style tag} {
    file mkdir extract
    extract style $style
    extract path extract
    extract all
    ext2spice hierarchy off
    ext2spice cthresh 0
    ext2spice -p extract -o extract/chaos_core.spice
    set coupling [dict create]
    set netlist [open extract/chaos_core.spice]
    while {[gets $netlist line] >= 0} {
        if {[regexp {^C\S+\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f} $line -> first second value]} {
            foreach {net other} [list $first $second $second $first] {
                if {![dict exists $coupling $net]} {
                    dict set coupling $net {}
                }
                dict update coupling $net row {
                    dict set row $other [expr {([dict exists $row $other] ? [dict get $row $other] : 0.0) + $value}]
                }
            }
        }
    }
    close $netlist
    set partners {
        x {} y {}
        top1_a {bottom1_a bottom2_a} bottom2_a {top2_a top1_a} top2_a {bottom2_a x}
        top1_b {bottom1_b bottom2_b} bottom2_b {top2_b top1_b} top2_b {bottom2_b x}
    }
    foreach {net skip} $partners {
        if {![dict exists $coupling $net]} {
            error "extraction: no capacitance found on $net"
        }
        set ground 0.0
        set total 0.0
        set load 0.0
        dict for {other value} [dict get $coupling $net] {
            set total [expr {$total + $value}]
            if {$other in {vss VSUBS}} {
                set ground [expr {$ground + $value}]
            }
            if {$other ni $skip} {
                set load [expr {$load + $value}]
            }
        }
        puts [format "extracted %-9s %-7s ground %6.2f fF  total %6.2f fF  load %6.2f fF" \
                  $net $tag $ground $total $load]
    }
}
node_capacitance ngspice typical
node_capacitance ngspice(lrlc) low
quit -noprompt
