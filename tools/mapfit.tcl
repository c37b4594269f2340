#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "mapfit: $message"
    exit 1
}

proc locate {name default} {
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    if {$name eq ""} {
        if {$folder eq ""} {
            fail "no $default given and SIGNOFF_DIR is not set"
        }
        set name [file join $folder $default]
    }
    if {[file isfile $name]} {
        return $name
    }
    if {[file pathtype $name] eq "relative" && $folder ne ""} {
        set other [file join $folder $name]
        if {[file isfile $other]} {
            return $other
        }
        fail "$name: no such file here or in $folder"
    }
    fail "$name: no such file"
}

set toolDir [file dirname [file normalize [info script]]]
source [file join $toolDir table.tcl]
source [file join $toolDir entropy.tcl]
source [file join $toolDir modelfit.tcl]

proc figure {name value {format %.6f}} {
    set text [format $format $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    puts "$name = $text"
}

# linear interpolation on the measured sweep, from a guess for an even step
proc interpolate {values x} {
    global xs count xFirst span
    set low [expr {min($count - 2, max(0, int(($x - $xFirst) / $span * ($count - 1))))}]
    while {$low > 0 && [lindex $xs $low] > $x} {
        incr low -1
    }
    while {$low < $count - 2 && [lindex $xs $low+1] < $x} {
        incr low
    }
    set x0 [lindex $xs $low]
    set v0 [lindex $values $low]
    return [expr {$v0 + ([lindex $values $low+1] - $v0) * ($x - $x0) / ([lindex $xs $low+1] - $x0)}]
}

# the next held value; an orbit must stay on the sweep
proc step {x} {
    global es xFirst xLast slack
    set next [interpolate $es $x]
    if {$next < $xFirst - $slack || $next > $xLast + $slack} {
        fail [format "orbit leaves the sweep: E(%.6f) = %.6f, sweep %.6f to %.6f V" \
                $x $next $xFirst $xLast]
    }
    return [expr {min(max($next, $xFirst), $xLast)}]
}

# Gaussian hold noise from a fixed seed, Park-Miller uniforms and Box-Muller pairs, so that
# the orbit is the same on every host and Tcl version
proc hold_noise {count sigma} {
    set state 1
    set values {}
    for {set n 0} {$n < $count} {incr n 2} {
        set state [expr {$state * 48271 % 2147483647}]
        set radius [expr {$sigma * sqrt(-2.0 * log($state / 2147483647.0))}]
        set state [expr {$state * 48271 % 2147483647}]
        set angle [expr {6.283185307179586 * $state / 2147483647.0}]
        lappend values [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    return [lrange $values 0 $count-1]
}

# the state after the warm-up steps of the noisy orbit of E + d from the middle of the sweep
proc warm_start {d} {
    global lineA lineB gridFirst gridLast gridScale warmNoise
    set as $lineA
    set bs $lineB
    set first $gridFirst
    set end $gridLast
    set scale $gridScale
    set x [expr {0.5 * ($first + $end)}]
    foreach noise $warmNoise {
        set i [expr {int(($x - $first) * $scale)}]
        set x [expr {[lindex $as $i] + [lindex $bs $i] * $x + $d + $noise}]
        if {$x < $first || $x > $end} {
            set x [expr {$x < $first ? $first : $end}]
        }
    }
    return $x
}

# held y along the noisy orbit of E + d, the lesser of each adjacent pair, and the sum of
# log2 |E'| on the way
proc orbit_trace {d} {
    global lineA lineB lineC lineD lineLog gridFirst gridLast gridScale mainNoise
    set as $lineA
    set bs $lineB
    set cs $lineC
    set ds $lineD
    set logs $lineLog
    set first $gridFirst
    set end $gridLast
    set scale $gridScale

    set x [warm_start $d]

    set held {}
    set pairLows {}
    set sum 0.0
    set previous [expr {Inf}]
    foreach noise $mainNoise {
        set i [expr {int(($x - $first) * $scale)}]
        set y [expr {[lindex $cs $i] + [lindex $ds $i] * $x}]
        lappend held $y
        lappend pairLows [expr {$y < $previous ? $y : $previous}]
        set previous $y
        set sum [expr {$sum + [lindex $logs $i]}]
        set x [expr {[lindex $as $i] + [lindex $bs $i] * $x + $d + $noise}]
        if {$x < $first || $x > $end} {
            set x [expr {$x < $first ? $first : $end}]
        }
    }
    return [list $held [lrange $pairLows 1 end] $sum]
}

# bit counts at vref along the noisy orbit of E + d, in the same steps as orbit_trace
proc orbit_counts {d} {
    global lineA lineB lineC lineD gridFirst gridLast gridScale mainNoise vref
    set as $lineA
    set bs $lineB
    set cs $lineC
    set ds $lineD
    set first $gridFirst
    set end $gridLast
    set scale $gridScale
    set threshold $vref

    set x [warm_start $d]

    set i [expr {int(($x - $first) * $scale)}]
    set firstBit [expr {[lindex $cs $i] + [lindex $ds $i] * $x > $threshold}]
    set ones 0
    set pairs 0
    set bit 0
    foreach noise $mainNoise {
        set i [expr {int(($x - $first) * $scale)}]
        set previous $bit
        set bit [expr {[lindex $cs $i] + [lindex $ds $i] * $x > $threshold}]
        incr ones $bit
        incr pairs [expr {$bit & $previous}]
        set x [expr {[lindex $as $i] + [lindex $bs $i] * $x + $d + $noise}]
        if {$x < $first || $x > $end} {
            set x [expr {$x < $first ? $first : $end}]
        }
    }
    return [list [llength $mainNoise] $ones $pairs $firstBit $bit]
}

# shortest cycle of period 8 or less that E + d reaches without noise from 33 starts across
# the hold range m to M, 0 for none. Starts above M would find the stable top near
# 2 VDDA + vshift, which the preset and the range margin keep the loop from. An orbit that
# leaves the sweep is an error when strict and is clamped otherwise
proc shortest_cycle {d strict} {
    global lineA lineB gridFirst gridLast gridScale slack rangeLow rangeHigh
    set as $lineA
    set bs $lineB
    set first $gridFirst
    set end $gridLast
    set scale $gridScale

    set shortest 0
    for {set k 0} {$k <= 32} {incr k} {
        set x [expr {$rangeLow + ($rangeHigh - $rangeLow) * $k / 32.0}]
        set tail {}
        for {set n -2000} {$n < 64} {incr n} {
            set i [expr {int(($x - $first) * $scale)}]
            set next [expr {[lindex $as $i] + [lindex $bs $i] * $x + $d}]
            if {$next < $first || $next > $end} {
                if {$strict && ($next < $first - $slack || $next > $end + $slack)} {
                    fail [format "orbit leaves the sweep: E(%.6f) = %.6f, sweep %.6f to %.6f V" \
                            $x $next $first $end]
                }
                set next [expr {$next < $first ? $first : $end}]
            }
            set x $next
            if {$n >= 0} {
                lappend tail $x
            }
        }
        for {set period 1} {$period <= 8} {incr period} {
            set locked 1
            for {set n 0} {$n + $period < 64} {incr n} {
                if {abs([lindex $tail $n+$period] - [lindex $tail $n]) >= 1e-4} {
                    set locked 0
                    break
                }
            }
            if {$locked} {
                if {$shortest == 0 || $period < $shortest} {
                    set shortest $period
                }
                break
            }
        }
    }
    return $shortest
}

# mean VDDA current along the orbit of E from the middle of the sweep, after 1000 steps
proc orbit_current {} {
    global lineA lineB lineP lineQ gridFirst gridLast gridScale slack
    set as $lineA
    set bs $lineB
    set ps $lineP
    set qs $lineQ
    set first $gridFirst
    set end $gridLast
    set scale $gridScale

    set x [expr {0.5 * ($first + $end)}]
    set total 0.0
    for {set n -1000} {$n < 10000} {incr n} {
        set i [expr {int(($x - $first) * $scale)}]
        set next [expr {[lindex $as $i] + [lindex $bs $i] * $x}]
        if {$next < $first || $next > $end} {
            if {$next < $first - $slack || $next > $end + $slack} {
                fail [format "orbit leaves the sweep: E(%.6f) = %.6f, sweep %.6f to %.6f V" \
                        $x $next $first $end]
            }
            set next [expr {$next < $first ? $first : $end}]
        }
        set x $next
        if {$n >= 0} {
            set i [expr {int(($x - $first) * $scale)}]
            set total [expr {$total + [lindex $ps $i] + [lindex $qs $i] * $x}]
        }
    }
    return [expr {1e6 * $total / 10000.0}]
}

# bit counts at threshold t on the held values of the traced orbit
proc trace_counts {t} {
    global traceLength sortedHeld sortedPairs firstHeld lastHeld
    set ones [expr {$traceLength - 1 - [lsearch -sorted -real -bisect $sortedHeld $t]}]
    set pairs [expr {$traceLength - 2 - [lsearch -sorted -real -bisect $sortedPairs $t]}]
    return [list $traceLength $ones $pairs [expr {$firstHeld > $t}] [expr {$lastHeld > $t}]]
}

proc entropy_of {counts} {
    return [expr {min([mcv_entropy $counts], [markov_entropy $counts])}]
}

# a vref outside the held range gives one bit value for every orbit
proc entropy_at {d} {
    global bitsConstant
    if {$bitsConstant} {
        return 0.0
    }
    return [entropy_of [orbit_counts $d]]
}

# sums over samples 0 .. k-1 for every k
proc prefix_sums {} {
    global xs es sum
    set s0 0.0; set s1 0.0; set s2 0.0; set sg 0.0; set sxg 0.0
    set sum(0) {0.0}; set sum(1) {0.0}; set sum(2) {0.0}; set sum(g) {0.0}; set sum(xg) {0.0}
    set sum(gg) 0.0
    foreach x $xs g $es {
        lappend sum(0) [set s0 [expr {$s0 + 1.0}]]
        lappend sum(1) [set s1 [expr {$s1 + $x}]]
        lappend sum(2) [set s2 [expr {$s2 + $x * $x}]]
        lappend sum(g) [set sg [expr {$sg + $g}]]
        lappend sum(xg) [set sxg [expr {$sxg + $x * $g}]]
        set sum(gg) [expr {$sum(gg) + $g * $g}]
    }
}

# continuous fit a + b x + c (x - b1)+ + d (x - b2)+ with knots on samples i1 and i2,
# solved by Cholesky on the normal equations built from the prefix sums
proc fit_at {i1 i2 {coefficientsName ""}} {
    global xs sum count
    set b1 [lindex $xs $i1]
    set b2 [lindex $xs $i2]
    set n $count

    set a00 [lindex $sum(0) $n]
    set a01 [lindex $sum(1) $n]
    set a11 [lindex $sum(2) $n]
    set r0 [lindex $sum(g) $n]
    set r1 [lindex $sum(xg) $n]

    set k [expr {$i1 + 1}]
    set t0 [expr {$a00 - [lindex $sum(0) $k]}]
    set t1 [expr {$a01 - [lindex $sum(1) $k]}]
    set t2 [expr {$a11 - [lindex $sum(2) $k]}]
    set tg [expr {$r0 - [lindex $sum(g) $k]}]
    set txg [expr {$r1 - [lindex $sum(xg) $k]}]

    set k [expr {$i2 + 1}]
    set u0 [expr {$a00 - [lindex $sum(0) $k]}]
    set u1 [expr {$a01 - [lindex $sum(1) $k]}]
    set u2 [expr {$a11 - [lindex $sum(2) $k]}]
    set ug [expr {$r0 - [lindex $sum(g) $k]}]
    set uxg [expr {$r1 - [lindex $sum(xg) $k]}]

    set a02 [expr {$t1 - $b1 * $t0}]
    set a12 [expr {$t2 - $b1 * $t1}]
    set a22 [expr {$t2 - 2.0 * $b1 * $t1 + $b1 * $b1 * $t0}]
    set a03 [expr {$u1 - $b2 * $u0}]
    set a13 [expr {$u2 - $b2 * $u1}]
    set a23 [expr {$u2 - ($b1 + $b2) * $u1 + $b1 * $b2 * $u0}]
    set a33 [expr {$u2 - 2.0 * $b2 * $u1 + $b2 * $b2 * $u0}]
    set r2 [expr {$txg - $b1 * $tg}]
    set r3 [expr {$uxg - $b2 * $ug}]

    set l00 [expr {sqrt($a00)}]
    set l10 [expr {$a01 / $l00}]
    set l20 [expr {$a02 / $l00}]
    set l30 [expr {$a03 / $l00}]
    set p [expr {$a11 - $l10 * $l10}]
    if {$p <= 1e-12 * $a11} { return Inf }
    set l11 [expr {sqrt($p)}]
    set l21 [expr {($a12 - $l20 * $l10) / $l11}]
    set l31 [expr {($a13 - $l30 * $l10) / $l11}]
    set p [expr {$a22 - $l20 * $l20 - $l21 * $l21}]
    if {$p <= 1e-12 * $a22} { return Inf }
    set l22 [expr {sqrt($p)}]
    set l32 [expr {($a23 - $l30 * $l20 - $l31 * $l21) / $l22}]
    set p [expr {$a33 - $l30 * $l30 - $l31 * $l31 - $l32 * $l32}]
    if {$p <= 1e-12 * $a33} { return Inf }
    set l33 [expr {sqrt($p)}]

    set y0 [expr {$r0 / $l00}]
    set y1 [expr {($r1 - $l10 * $y0) / $l11}]
    set y2 [expr {($r2 - $l20 * $y0 - $l21 * $y1) / $l22}]
    set y3 [expr {($r3 - $l30 * $y0 - $l31 * $y1 - $l32 * $y2) / $l33}]

    if {$coefficientsName ne ""} {
        upvar 1 $coefficientsName coefficients
        set c3 [expr {$y3 / $l33}]
        set c2 [expr {($y2 - $l32 * $c3) / $l22}]
        set c1 [expr {($y1 - $l21 * $c2 - $l31 * $c3) / $l11}]
        set c0 [expr {($y0 - $l10 * $c1 - $l20 * $c2 - $l30 * $c3) / $l00}]
        set coefficients [list $c0 $c1 $c2 $c3]
    }
    return [expr {$sum(gg) - $y0 * $y0 - $y1 * $y1 - $y2 * $y2 - $y3 * $y3}]
}

proc search {first1 last1 first2 last2 stride bestName} {
    global count shortest
    upvar 1 $bestName best
    set first1 [expr {max($first1, $shortest)}]
    set last1 [expr {min($last1, $count - 1 - 2 * $shortest)}]
    set last2 [expr {min($last2, $count - 1 - $shortest)}]
    for {set i1 $first1} {$i1 <= $last1} {incr i1 $stride} {
        for {set i2 [expr {max($first2, $i1 + $shortest)}]} {$i2 <= $last2} {incr i2 $stride} {
            set error [fit_at $i1 $i2]
            if {$error < [lindex $best 2]} {
                set best [list $i1 $i2 $error]
            }
        }
    }
}

proc fitted {coefficients b1 b2 x} {
    lassign $coefficients c0 c1 c2 c3
    return [expr {$c0 + $c1 * $x + $c2 * max(0.0, $x - $b1) + $c3 * max(0.0, $x - $b2)}]
}

# read
if {[llength $argv] > 4} {
    fail "usage: tclsh tools/mapfit.tcl ?MAPDC? ?ONESTEP? ?BIAS? ?SETTLE?"
}
lassign $argv mapdcName onestepName biasName settleName
set mapdcPath [locate $mapdcName mapdc.dat]
set onestepPath [locate $onestepName onestep.dat]
set biasPath [locate $biasName bias.dat]
set settlePath [locate $settleName settle.dat]

# DC sweep: x, g, VDDA current, y
set rows [read_table $mapdcPath 4]
set count [llength $rows]
if {$count < 100} {
    fail "$mapdcPath: $count rows, at least 100 needed"
}
set xs {}
set gs {}
set currents {}
set ys {}
foreach row $rows {
    lassign $row x g current y
    lappend xs $x
    lappend gs $g
    lappend currents [expr {abs($current)}]
    lappend ys $y
}
for {set i 1} {$i < $count} {incr i} {
    if {[lindex $xs $i] <= [lindex $xs $i-1]} {
        fail "$mapdcPath: line [lindex $rowLines $i]: x does not increase ([lindex $xs $i-1], [lindex $xs $i])"
    }
}
set xFirst [lindex $xs 0]
set xLast [lindex $xs end]
set span [expr {$xLast - $xFirst}]
# wrdata prints 9 significant digits, so a value within 1 uV of the sweep counts as on it
set slack 1e-6

# one-step transient: x_start, y_held, x_next
set rows [read_table $onestepPath 3]
if {[llength $rows] < 5} {
    fail "$onestepPath: [llength $rows] one-step points, at least 5 needed"
}
# x_start follows the preset level but also shares charge with the x left by the step before,
# so the points are taken in order of x_start; two at the same x_start cannot be told apart
set ordered {}
foreach row $rows line $rowLines {
    lappend ordered [linsert $row end $line]
}
set ordered [lsort -real -index 0 $ordered]
set starts {}
set xResiduals {}
set yResiduals {}
foreach row $ordered {
    lassign $row start held next line
    if {[llength $starts] > 0 && $start - [lindex $starts end] < $slack} {
        fail "$onestepPath: line $line: x_start repeats another point's ([lindex $starts end], $start)"
    }
    if {$start < $xFirst - $slack || $start > $xLast + $slack} {
        fail [format "%s: line %d: x_start %.6f V is outside the sweep, %.6f to %.6f V" \
                $onestepPath $line $start $xFirst $xLast]
    }
    lappend starts $start
    lappend xResiduals [expr {$next - [interpolate $gs $start]}]
    lappend yResiduals [expr {$held - [interpolate $ys $start]}]
}

# bias taps and hold noise
set rows [read_table $biasPath 3]
if {[llength $rows] != 1} {
    fail "$biasPath: [llength $rows] rows, exactly one expected"
}
lassign [lindex $rows 0] vshift vref noise
if {$noise <= 0} {
    fail [format "%s: line %d: hold noise %g V is not positive" $biasPath [lindex $rowLines 0] $noise]
}

# loop map x_next = G y_held + a x_start + c through the one-step points
set loopRows {}
set loopTargets {}
foreach row $ordered {
    lassign $row start held next
    lappend loopRows [list $held $start 1.0]
    lappend loopTargets $next
}
lassign [least_squares $loopRows $loopTargets] loopGain xShare lift

# settling steps: y at the end of the window, DC value
set rows [read_table $settlePath 2]
if {[llength $rows] == 0} {
    fail "$settlePath: no steps"
}
set settle 0.0
foreach row $rows {
    lassign $row end dc
    set settle [expr {max($settle, abs($end - $dc))}]
}

# effective map E and held y on the sweep, corrected linearly between the one-step points and
# held beyond the end ones
set es {}
set heldYs {}
foreach x $xs g $gs y $ys {
    lappend es [expr {$g + [interpolate_on $starts $xResiduals $x]}]
    lappend heldYs [expr {$y + [interpolate_on $starts $yResiduals $x]}]
}
set squares 0.0
foreach residual $xResiduals {
    set squares [expr {$squares + $residual * $residual}]
}
set onestepRms [expr {1000.0 * sqrt($squares / [llength $xResiduals])}]

# E and held y as lines a + b x on a uniform grid of about 1 mV for the orbits, with the
# last cell repeated so that x at the top of the sweep needs no test
set gridCells [expr {max(1, round($span / 1e-3))}]
set gridFirst $xFirst
set gridLast $xLast
set gridScale [expr {$gridCells / $span}]
set gridXs {}
set gridE {}
set gridY {}
set gridI {}
for {set j 0} {$j <= $gridCells} {incr j} {
    set x [expr {$xFirst + $span * $j / $gridCells}]
    lappend gridXs $x
    lappend gridE [interpolate $es $x]
    lappend gridY [interpolate $heldYs $x]
    lappend gridI [interpolate $currents $x]
}
set lines {lineA lineB lineC lineD lineP lineQ lineLog}
foreach name $lines {
    set $name {}
}
for {set j 0} {$j < $gridCells} {incr j} {
    set x0 [lindex $gridXs $j]
    set width [expr {[lindex $gridXs $j+1] - $x0}]
    foreach values {gridE gridY gridI} offsets {lineA lineC lineP} slopes {lineB lineD lineQ} {
        set v0 [lindex [set $values] $j]
        set slope [expr {([lindex [set $values] $j+1] - $v0) / $width}]
        lappend $offsets [expr {$v0 - $slope * $x0}]
        lappend $slopes $slope
    }
    lappend lineLog [log2 [expr {max(abs([lindex $lineB end]), 1e-6)}]]
}
foreach name $lines {
    lappend $name [lindex [set $name] end]
}
set bitsConstant [expr {[tcl::mathfunc::min {*}$gridY] > $vref
        || [tcl::mathfunc::max {*}$gridY] <= $vref}]

# three-segment fit, coarse grid then 1-sample refinement
prefix_sums
set shortest 3
set stride [expr {max(1, ($count + 99) / 100)}]
set best [list -1 -1 Inf]
search 0 $count 0 $count $stride best
for {set pass 0} {$pass < 4} {incr pass} {
    lassign $best center1 center2
    search [expr {$center1 - $stride}] [expr {$center1 + $stride}] \
            [expr {$center2 - $stride}] [expr {$center2 + $stride}] 1 best
    if {[lindex $best 0] == $center1 && [lindex $best 1] == $center2} {
        break
    }
}
lassign $best index1 index2 error
if {$index1 < 0} {
    fail "$mapdcPath: the three-segment fit has no solution"
}
fit_at $index1 $index2 coefficients
lassign $coefficients c0 c1 c2 c3
set b1 [lindex $xs $index1]
set b2 [lindex $xs $index2]
set slopeFlat $c1
set slopeCliff [expr {$c1 + $c2}]
set slopeFollower [expr {$c1 + $c2 + $c3}]
# a middle slope within rounding of zero is no cliff
if {$slopeCliff > -1e-3} {
    fail [format "%s: the fit finds no falling segment (slopes %.4f, %.4f, %.4f)" \
            $mapdcPath $slopeFlat $slopeCliff $slopeFollower]
}

# fixed point, first crossing of E(x) = x from above
set fixed ""
for {set i 0} {$i < $count - 1} {incr i} {
    set h0 [expr {[lindex $es $i] - [lindex $xs $i]}]
    set h1 [expr {[lindex $es $i+1] - [lindex $xs $i+1]}]
    if {$h0 > 0 && $h1 <= 0} {
        set x0 [lindex $xs $i]
        set fixed [expr {$x0 + $h0 * ([lindex $xs $i+1] - $x0) / ($h0 - $h1)}]
        break
    }
}
if {$fixed eq ""} {
    fail "$mapdcPath: no fixed point, E(x) never falls through x"
}
set fixedMargin [expr {1000.0 * min($fixed - $b1, $b2 - $fixed)}]

# hold range
set top [tcl::mathfunc::max {*}$es]
if {$top > $xLast + $slack} {
    fail [format "%s: the map leaves the sweep: E reaches %.6f V, sweep %.6f to %.6f V" \
            $mapdcPath $top $xFirst $xLast]
}
set low [tcl::mathfunc::min {*}$es]
if {$low < $xFirst - $slack} {
    fail [format "%s: lowest E %.6f V is below the sweep" $mapdcPath $low]
}
set high [step [expr {max($low, $xFirst)}]]
set highNext [step $high]
set rangeMargin [expr {1000.0 * min($low - $b1, $high - $highNext, $highNext - $fixed)}]

# fit residual and current at the 33 points
set squares 0.0
set points {}
for {set k 0} {$k <= 32} {incr k} {
    set x [expr {$xFirst + $span * $k / 32.0}]
    set residual [expr {[interpolate $es $x] - [fitted $coefficients $b1 $b2 $x]}]
    set squares [expr {$squares + $residual * $residual}]
    lappend points [expr {1e6 * [interpolate $currents $x]}]
}
set fitRms [expr {1000.0 * sqrt($squares / 33.0)}]

# the loop map and held y at the same points, beside the sweep, for the model's comparison
set loopmapPath [file join [file dirname $mapdcPath] loopmap.dat]
if {[catch {open $loopmapPath w} channel]} {
    fail "$loopmapPath: $channel"
}
puts $channel "x e y_held"
for {set k 0} {$k <= 32} {incr k} {
    set x [expr {$xFirst + $span * $k / 32.0}]
    puts $channel [format "%.9g %.9g %.9g" $x [interpolate $es $x] [interpolate $heldYs $x]]
}
close $channel

# current along one orbit
set orbitCurrent [orbit_current]

# noisy orbit at the operating point
set noiseValues [hold_noise 101000 $noise]
set warmNoise [lrange $noiseValues 0 999]
set mainNoise [lrange $noiseValues 1000 end]
lassign [orbit_trace 0.0] trace pairLows lyapunovSum
set traceLength [llength $trace]
set lyapunov [expr {$lyapunovSum / $traceLength}]
set sortedHeld [lsort -real $trace]
set sortedPairs [lsort -real $pairLows]
set firstHeld [lindex $trace 0]
set lastHeld [lindex $trace end]

set counts [trace_counts $vref]
set entropy [entropy_of $counts]
set onesFraction [expr {double([lindex $counts 1]) / $traceLength}]
set lag1 [lag1_correlation $counts]

# threshold of most entropy within the ones-fraction limits, then least |lag1|
set vrefBest ""
for {set k [expr {int(floor(1000.0 * [lindex $sortedHeld 0]))}]} \
        {$k <= int(ceil(1000.0 * [lindex $sortedHeld end]))} {incr k} {
    set threshold [expr {$k / 1000.0}]
    set candidate [trace_counts $threshold]
    set fraction [expr {double([lindex $candidate 1]) / $traceLength}]
    if {$fraction < 0.35 || $fraction > 0.65} {
        continue
    }
    set value [entropy_of $candidate]
    set correlation [expr {abs([lag1_correlation $candidate])}]
    if {$vrefBest eq "" || $value > $entropyBest
            || ($value == $entropyBest && $correlation < $correlationBest)} {
        set vrefBest $threshold
        set entropyBest $value
        set correlationBest $correlation
    }
}

# chaos margin in whole mV
if {$entropy >= 0.5} {
    set margin 0
    while {$margin < 200} {
        set d [expr {($margin + 1) / 1000.0}]
        if {[entropy_at [expr {-$d}]] < 0.5 || [entropy_at $d] < 0.5} {
            break
        }
        incr margin
    }
} else {
    set margin -200
    for {set k 1} {$k <= 200} {incr k} {
        set d [expr {$k / 1000.0}]
        if {[entropy_at [expr {-$d}]] >= 0.5 || [entropy_at $d] >= 0.5} {
            set margin -$k
            break
        }
    }
}

# short cycles without noise, at the operating point and across the margin
set rangeLow [expr {max($low, $xFirst)}]
set rangeHigh [expr {max($high, $rangeLow)}]
set shortPeriod [shortest_cycle 0.0 1]
for {set k 1} {$k <= $margin && $shortPeriod != 1} {incr k} {
    foreach d [list [expr {-$k / 1000.0}] [expr {$k / 1000.0}]] {
        set period [shortest_cycle $d 0]
        if {$period > 0 && ($shortPeriod == 0 || $period < $shortPeriod)} {
            set shortPeriod $period
        }
    }
}

figure slope_steep [expr {abs($slopeCliff)}] %.4f
figure fixed_margin_mv $fixedMargin %.3f
figure range_margin_mv $rangeMargin %.3f
figure short_period $shortPeriod %d
figure fit_rms_mv $fitRms %.3f
figure orbit_current_ua $orbitCurrent %.4f
figure x_flat_v $b1
figure x_vertex_v $b2
figure slope_flat $slopeFlat %.4f
figure slope_cliff $slopeCliff %.4f
figure slope_follower $slopeFollower %.4f
figure x_fixed_v $fixed
figure m_v $low
figure big_m_v $high
figure entropy_bits $entropy %.4f
figure lyapunov_bits $lyapunov %.4f
figure ones_fraction $onesFraction %.4f
if {$lag1 ne ""} {
    figure lag1 $lag1 %.4f
} else {
    puts stderr "mapfit: every bit along the orbit is [lindex $counts 3], so lag1 is not printed"
}
figure chaos_margin_mv $margin %d
if {$vrefBest ne ""} {
    figure vref_best_v $vrefBest
    figure entropy_best_bits $entropyBest %.4f
} else {
    puts stderr "mapfit: no threshold gives a ones fraction of 0.35 to 0.65 along the orbit,\
            so vref_best_v and entropy_best_bits are not printed"
}
figure settle_mv [expr {1000.0 * $settle}] %.3f
figure onestep_rms_mv $onestepRms %.3f
figure loop_gain $loopGain %.4f
figure x_share $xShare %.4f
figure lift_v $lift
figure noise_mv [expr {1000.0 * $noise}] %.6g
for {set k 0} {$k <= 32} {incr k} {
    figure [format ivdda_ua_%02d $k] [lindex $points $k] %.4f
}
