# run by make layout: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

# map cell devices
# w is the total width, nf the fingers of a transistor or the rows a resistor is folded into;
# x is the device centre in um, and resistor rows count down from the gate channel
# name device         w     l     nf  placement     terminals: strips a and b, gate, body
set map_devices {
    m3   pfet_01v8_lvt  4     0.35  2   {mos -14}     {vdda y vc vdda}
    mb   pfet_01v8_lvt  1     0.35  1   {mos -11.5}   {vdda bias vc vdda}
    m1   nfet_01v8_lvt  2     0.35  1   {iso 0}       {vdda y x y}
    m2   nfet_01v8_lvt  2     0.35  1   {mos 6}       {source2 y x vss}
    ml   nfet_01v8_lvt  40    0.35  8   {mos 11.5}    {foot source3 bias vss}
    md   nfet_01v8_lvt  1     0.35  1   {mos 16}      {bias foot bias vss}
    mf   nfet_01v8      4     0.15  1   {mos 18.5}    {vss foot wake vss}
    rs   res_high_po    0.35  20    1   {res 36 1}    {source2 source3}
    rl2  res_high_po    0.35  100   2   {res 0.5 2}   {y load1}
    rl1  res_high_po    0.35  100   2   {res -2 4}    {load1 vdda}
}

set out build/layout
file mkdir $out
snap internal

# drawing
# every coordinate is in um; xs and xo mirror and shift what the hold procs draw
set xs 1
set xo 0

proc um {v} { return [format %.3fum $v] }
proc tx {x} { return [expr {$::xo + $::xs * $x}] }

proc rect {layer x1 y1 x2 y2} {
    set a [tx $x1]
    set b [tx $x2]
    if {$a > $b} { lassign [list $b $a] a b }
    box values [um $a] [um [expr {min($y1, $y2)}]] [um $b] [um [expr {max($y1, $y2)}]]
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
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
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
    getcell $cell $orient child 0 0 parent [um [tx $x]] [um $y]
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
    box values [um [expr {[tx $x] - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {[tx $x] + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

proc terminal {name layer x y} {
    set w 0.3
    box values [um [expr {[tx $x] - $w / 2}]] [um [expr {$y - $w / 2}]] [um [expr {[tx $x] + $w / 2}]] [um [expr {$y + $w / 2}]]
    label $name c $layer
    port make
}

# hold logic
# columns: vss rail on top, nfet, gate contact zone, pfet, dvdd rail; the inputs and
# outputs leave upwards on m2
set logic {
    dt1 inv trk trkb      dt2 inv trkb trkd
    dra nora trk {}       drb norb preset restb
    dr1 inv restb restd
    dp1 inv preset presetb dp2 inv presetb presetd
    ds1 inv sel selb      ds2 inv selb seld
    dl1 inv lift liftb
    nga nora lift {}      ngb norb highd low
    nsa nora liftb {}     nsb norb lowd high
    dg1 inv low lowb      dg2 inv lowb lowd
    dh1 inv high highb    dh2 inv highb highd
}
set pwidth {inv 0.84 nora 1.68 norb 1.68}

# switches, left to right: name type w gate net, nets on the a and b strips
# x and y are kept short, so the select gate and the track switches sit next to the array
set switches {
    mbh nfet_01v8 0.42 high vshift bottom1
    mbl nfet_01v8 0.42 low bottom1 vss
    mr nfet_01v8 0.42 restd vss bottom2
    mk nfet_01v8 0.42 seld bottom2 top1
    mp1 nfet_01v8 0.42 presetd vstart top1
    mtd1 nfet_01v8 0.42 trkb top1 top1
    mp2 nfet_01v8 0.42 presetd vstart top2
    mtd2 nfet_01v8 0.42 trkb top2 top2
    mt1 nfet_01v8 0.84 trkd top1 y
    mt2 nfet_01v8 0.84 trkd y top2
    msn nfet_01v8 0.42 seld top2 x
    msp pfet_01v8 0.84 selb x top2
}

# hold frame: x runs from the array (0) outwards to negative x
set vss_rail 9.4
set dvdd_rail 4.9
set ndiff_bottom 8.38
set pdiff_top 7.18
set pin_zone 7.95
set jog_zone 7.45
set switch_y 8.0
set column_pitch 1.2
set switch_pitch 1.2
set first_column -35.9
set last_switch -0.8

# channels under the switches and over the logic
set b_tracks {x 0.6 vss 1.4 y 2.2 vstart 3.0 vshift 3.8 bottom1 4.6 bottom2 5.4 top1 6.2 top2 7.0}
set a_tracks {
    dvdd 10.2 trk 11.0 trkb 11.8 trkd 12.6 preset 13.4 presetb 14.2 presetd 15.0
    restb 15.8 restd 16.6 sel 17.4 selb 18.2 seld 19.0 lift 19.8 liftb 20.6
    low 21.4 lowb 22.2 lowd 23.0 high 23.8 highb 24.6 highd 25.4
}
# array side verticals in the gap, and risers to the map channel
set gap_x {top1 3.4 bottom1 2.6 bottom2 1.8 top2 1.0}
set down_x {vshift -14.75 vss -12.35 vstart -8.75 y -3.95 x -0.8}

proc hold {side} {
    global logic pwidth switches pin
    foreach v {vss_rail dvdd_rail ndiff_bottom pdiff_top pin_zone jog_zone switch_y
               column_pitch switch_pitch first_column last_switch b_tracks a_tracks} {
        upvar #0 $v $v
    }
    unset -nocomplain ::pin
    set nets [dict create]

    # logic columns
    set i 0
    foreach {name kind in out} $logic {
        set x [expr {$first_column + $i * $column_pitch}]
        set wp [dict get $pwidth $kind]
        set yn [expr {$ndiff_bottom + 0.21}]
        set yp [expr {$pdiff_top - $wp / 2.0}]
        place [device nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 0}] $x $yn
        place [device pfet_01v8 [list w $wp l 0.15 nf 1 guard 0 topc 0 botc 0]] $x $yp
        rect poly [expr {$x - 0.075}] [expr {$pdiff_top + 0.12}] [expr {$x + 0.075}] [expr {$ndiff_bottom - 0.12}]

        # gate contact
        rect poly [expr {$x - 0.465}] [expr {$pin_zone - 0.165}] [expr {$x + 0.075}] [expr {$pin_zone + 0.165}]
        rect pc [expr {$x - 0.385}] [expr {$pin_zone - 0.085}] [expr {$x - 0.215}] [expr {$pin_zone + 0.085}]
        rect li [expr {$x - 0.385}] [expr {$pin_zone - 0.165}] [expr {$x - 0.215}] [expr {$pin_zone + 0.165}]
        mcon [expr {$x - 0.3}] $pin_zone 0.17 v
        via1 [expr {$x - 0.3}] $pin_zone h v
        set pin($name.in) [list [expr {$x - 0.3}] $pin_zone]
        dict lappend nets $in $name.in

        # sources to the rails
        rect m1 [expr {$x - 0.335}] $yn [expr {$x - 0.105}] $vss_rail
        if {$kind ne "norb"} {
            rect m1 [expr {$x - 0.335}] $dvdd_rail [expr {$x - 0.105}] $yp
        }

        # drains
        switch $kind {
            inv - norb {
                rect m1 [expr {$x + 0.105}] [expr {$pdiff_top - 0.2}] [expr {$x + 0.335}] [expr {$ndiff_bottom + 0.2}]
                via1 [expr {$x + 0.22}] $pin_zone
                set pin($name.out) [list [expr {$x + 0.22}] $pin_zone]
                dict lappend nets $out $name.out
            }
            nora {
                # mna drain down to the jog that meets the b column's drain link; mpa
                # drain across to mpb's source
                set xb [expr {$x + $column_pitch}]
                rect m1 [expr {$x + 0.105}] [expr {$jog_zone - 0.115}] [expr {$x + 0.335}] [expr {$ndiff_bottom + 0.2}]
                rect m1 [expr {$x + 0.105}] [expr {$jog_zone - 0.115}] [expr {$xb + 0.335}] [expr {$jog_zone + 0.115}]
                rect m1 [expr {$x + 0.105}] [expr {$yp - 0.115}] [expr {$xb - 0.105}] [expr {$yp + 0.115}]
            }
        }
        incr i
    }
    set last_column [expr {$first_column + ($i - 1) * $column_pitch}]

    # rails, taps and well of the logic
    tapstrip nsub [expr {$first_column - 0.4}] $last_column $dvdd_rail
    tapstrip psub [expr {$first_column - 0.4}] [expr {$last_switch - 1.3}] $vss_rail
    rect nwell [expr {$first_column - 0.85}] [expr {$dvdd_rail - 0.45}] [expr {$last_column + 0.55}] [expr {$pdiff_top + 0.42}]

    # switches
    set x [expr {$last_switch - ([llength $switches] / 6 - 1) * $switch_pitch - 0.15}]
    foreach {name type w gate a b} $switches {
        if {$type eq "pfet_01v8"} {
            # the select pfet has a well and tap of its own at the array end of the row
            set x [expr {$x + 0.15}]
            rect nwell [expr {$x - 0.6}] [expr {$switch_y - 1.0}] [expr {$x + 1.45}] [expr {$switch_y + 1.0}]
            tapstrip_v nsub [expr {$x + 0.95}] [expr {$switch_y - 0.4}] [expr {$switch_y + 0.4}]
            set pin($name.tap) [list [expr {$x + 0.95}] [expr {$switch_y + 0.3}]]
            via1 {*}$pin($name.tap)
            dict lappend nets dvdd $name.tap
        }
        mos $name $type $w 0.15 1 $x $switch_y up
        dict lappend nets $gate {*}$::terms($name.g)
        dict lappend nets $a {*}$::terms($name.a)
        dict lappend nets $b {*}$::terms($name.b)
        set x [expr {$x + $switch_pitch}]
    }
    set pin(dvdd.tap) [list [expr {$first_column - 1.1}] $dvdd_rail]
    via1 {*}$pin(dvdd.tap) h v
    rect m1 [expr {$first_column - 1.28}] [expr {$dvdd_rail - 0.17}] [expr {$first_column - 0.4}] [expr {$dvdd_rail + 0.17}]
    dict lappend nets dvdd dvdd.tap

    # the vss rail reaches the vss riser through a via stack between two switches
    set vx [dict get $::down_x vss]
    via1 $vx $vss_rail h v
    via2 $vx $vss_rail
    via3 $vx $vss_rail
    rect m3 [expr {$vx - 0.3}] [expr {$vss_rail - 0.25}] [expr {$vx + 0.3}] [expr {$vss_rail + 0.25}]
    riser $vx $vss_rail [dict get $b_tracks vss] {0 0}

    # channels
    global gap_x down_x
    foreach {net y} $a_tracks {
        track $y [dict get $nets $net]
    }
    foreach {net y} $b_tracks {
        set extra {}
        if {[dict exists $gap_x $net]} { lappend extra [dict get $gap_x $net] }
        if {[dict exists $down_x $net]} { lappend extra [dict get $down_x $net] }
        track $y [dict get $nets $net] $extra
    }

    # gap verticals from the array's channels, risers to the map channel and to the ports
    global array_tracks map_tracks top_ports
    foreach {net x} $gap_x {
        riser $x [dict get $array_tracks $side $net] [dict get $b_tracks $net]
    }
    foreach {net x} $down_x {
        riser $x [dict get $b_tracks $net] [dict get $map_tracks $net] [list 1 [expr {$net ne "x"}]]
    }
    foreach {net y} $top_ports {
        lassign $pin([lindex [dict get $nets $net] 0]) x
        riser $x [dict get $a_tracks $net] $y [list 1 [expr {$net in {preset dvdd}}]]
        if {$net ni {preset dvdd}} {
            terminal ${net}_$side m4 $x $y
        }
    }
    return [list [tx [lindex $pin([lindex [dict get $nets preset] 0]) 0]] \
                 [tx [lindex $pin(dvdd.tap) 0]]]
}

# capacitor array
# columns and rows of unit centres; the right half is mirrored so that the bottom-plate
# vias of the four hold units face the centre line
set columns {-14.65 -4.65 4.65 14.65}
set rows {3.7 15.9 24.5 35.3}
set units {1,2 a.1 2,2 b.1 1,1 b.2 2,1 a.2}
set array_tracks {
    a {top1 29.55 bottom1 30.25 bottom2 10.85 top2 9.45}
    b {top1 29.55 bottom1 30.25 bottom2 10.15 top2 8.75}
}
set stub_x {top 6.0 bottom 0.48}
# the array end of each hold's frame
set gap {a -24 b 24}

proc capacitors {} {
    global columns rows units array_tracks stub_x gap gap_x
    set cap [device cap_mim_m3_1 {w 7 l 7}]
    foreach column {0 1 2 3} cx $columns {
        set s [expr {$cx < 0 ? 1 : -1}]
        foreach row {0 1 2 3} cy $rows {
            place $cap $cx $cy [expr {$s > 0 ? 0 : "h"}]
            if {[dict exists $units $column,$row]} {
                lassign [split [dict get $units $column,$row] .] hold unit
                set dir [expr {$row == 2 ? 1 : -1}]
                set plate_edge [expr {$cy + $dir * 3.2}]
                set strip_edge [expr {$cy + $dir * 3.5}]
                foreach plate {top bottom} edge [list $plate_edge $strip_edge] {
                    set net $plate$unit
                    set x [expr {($column == 1 ? -1 : 1) * [dict get $stub_x $plate]}]
                    set y [dict get $array_tracks $hold $net]
                    vwire m4 0.3 $x $edge $y
                    via3 $x $y
                    set far [expr {[dict get $gap $hold] - ($hold eq "a" ? -1 : 1) * [dict get $gap_x $net]}]
                    hwire m3 0.34 $y $x $far
                    if {$net in {top1 bottom2 top2}} {
                        mark ${net}_$hold m3 $x $y
                    }
                }
            } else {
                # dummy: both plates on the m4 ring, which is tied to vss
                rect m4 [expr {$cx + $s * 2.4}] [expr {$cy - 2}] [expr {$cx + $s * 4.2}] [expr {$cy + 2}]
            }
        }
    }
    set left [expr {[lindex $columns 0] - 0.73}]
    set right [expr {-$left}]
    set bottom [lindex $rows 0]
    set top [lindex $rows end]
    vwire m4 1.0 $left $bottom $top
    vwire m4 1.0 $right $bottom $top
    hwire m4 1.0 $bottom $left $right
    hwire m4 1.0 $top $left $right

    # ring to the vss track under the array, through a dummy's bottom plate
    vwire m3 0.5 [lindex $columns 0] [expr {$bottom - 3.5}] [dict get $::map_tracks vss]
}

# map cell
# x's capacitance shares the held charge, so x runs alone on m4 at the top of the channel; y
# has wider spaces, with vss and vdda beside it to keep it off x and the ladder's taps
set map_tracks {
    x -2.2 vss -3.4 y -4.4 vdda -5.8 vshift -6.6 vstart -7.4 bias -8.2 source2 -9.0
    source3 -9.8 foot -10.6
}
set gate_tracks {x -18.0 vc -18.8 wake -19.6 bias -20.4}
set channel_links {x 2.5 bias 17.3}
set device_y -14.0
set resistor_y -21.8
set resistor_pitch 1.6
set bottom_ports {vss -5.5 vdda -4.5 vstart -3.5 vshift -2.5 y -1.5 x 2.5 vc -9.5 wake 21.0}

proc map_cell {} {
    global map_devices map_tracks gate_tracks channel_links device_y resistor_y resistor_pitch bottom_ports pin terms
    unset -nocomplain ::pin ::terms
    set nets [dict create]
    set gates [dict create]
    set last_row 0
    set spans {pfet {} nfet {}}
    foreach {name type w l nf placement terminals} $map_devices {
        lassign $placement kind x row
        switch $kind {
            mos - iso {
                mos $name $type $w $l $nf $x $device_y down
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
                    dict lappend spans $well [expr {$x - $half}] [expr {$x + $half}]
                }
                if {$kind eq "iso"} {
                    # isolated p-well: deep n-well with its n-well ring on vdda, body tapped inside
                    set box [list [expr {$x - 3.3}] [expr {$device_y - 2.8}] [expr {$x + 2.3}] [expr {$device_y + 2.8}]]
                    box values {*}[lmap v $box {um $v}]
                    sky130::deep_nwell_draw
                    set ring_y [expr {[lindex $box 3] + 0.03}]
                    mcon [expr {$x + 1.5}] $ring_y 0.5 h
                    set pin($name.ring) [list [expr {$x + 1.5}] $ring_y]
                    via1 {*}$pin($name.ring) h v
                    dict lappend nets vdda $name.ring
                    set tap [expr {$x - 1.5}]
                    tapstrip_v psub $tap [expr {$device_y - 0.6}] [expr {$device_y + 0.6}]
                    set pin($name.body) [list $tap [expr {$device_y + 0.5}]]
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
    if {$left < 3.5} {
        error "the substrate tap rail under the nfets would cross the isolated well"
    }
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
        foreach side {a b} {
            if {[dict exists $::down_x $net]} {
                lappend extra [expr {[dict get $::gap $side] + ($side eq "a" ? 1 : -1) * [dict get $::down_x $net]}]
            }
        }
        if {$net eq "vss"} { lappend extra [lindex $::columns 0] }
        if {$net eq "x"} {
            hwire m4 0.3 $y [tcl::mathfunc::min {*}$extra] [tcl::mathfunc::max {*}$extra]
            continue
        }
        track $y [expr {[dict exists $nets $net] ? [dict get $nets $net] : {}}] $extra
    }
    foreach {net y} $gate_tracks {
        set extra [lmap {name x} [concat $bottom_ports $channel_links] {expr {$name eq $net ? $x : [continue]}}]
        track $y [dict get $gates $net] $extra
    }
    foreach {net x} $channel_links {
        riser $x [dict get $map_tracks $net] [dict get $gate_tracks $net] [list [expr {$net ne "x"}] 1]
    }

    # ports at the bottom edge
    set edge [expr {$resistor_y - $last_row * $resistor_pitch}]
    foreach {net x} $bottom_ports {
        set y [expr {[dict exists $gate_tracks $net] ? [dict get $gate_tracks $net] : [dict get $map_tracks $net]}]
        riser $x $y $edge {1 0}
        terminal $net m4 $x $edge
    }
}

# core
set top_ports {trk 43.0 sel 43.0 lift 43.0 preset 41.0 dvdd 41.8}

load chaos_core -silent
map_cell
capacitors
set joins {}
foreach side {a b} sign {1 -1} {
    set xs $sign
    set xo [dict get $gap $side]
    lappend joins [hold $side]
    set xs 1
    set xo 0
}
foreach net {preset dvdd} column {0 1} {
    set y [dict get $top_ports $net]
    set x1 [lindex $joins 0 $column]
    set x2 [lindex $joins 1 $column]
    hwire m3 0.3 $y $x1 $x2
    terminal $net m3 [expr {($x1 + $x2) / 2.0}] $y
}

# output
select top cell
puts "chaos_core size [join [lmap v [box size] {format %.2f [expr {$v * 0.005}]}] " x "] um"
gds write $out/chaos_core.gds
cd $out
writeall force

# node capacitance
# the flat extraction's coupling and substrate capacitances, summed for each node; the
# substrate is tied to vss, so vss counts as ground
file mkdir extract
extract path extract
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -p extract -o extract/chaos_core.spice
set ground [dict create]
set total [dict create]
set netlist [open extract/chaos_core.spice]
while {[gets $netlist line] >= 0} {
    if {![regexp {^C\S+\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f} $line -> first second value]} {
        continue
    }
    foreach {net other} [list $first $second $second $first] {
        dict set total $net [expr {([dict exists $total $net] ? [dict get $total $net] : 0.0) + $value}]
        if {$other in {vss VSUBS}} {
            dict set ground $net [expr {([dict exists $ground $net] ? [dict get $ground $net] : 0.0) + $value}]
        }
    }
}
close $netlist
foreach net {x y top2_a top2_b top1_a bottom2_a top1_b bottom2_b} {
    if {![dict exists $total $net]} {
        error "extraction: no capacitance found on $net"
    }
    set to_ground [expr {[dict exists $ground $net] ? [dict get $ground $net] : 0.0}]
    puts [format "extracted %-9s ground %6.2f fF  total %6.2f fF" $net $to_ground [dict get $total $net]]
}
quit -noprompt
