#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "mapfit: $message"
    exit 1
}

proc locate {name} {
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    if {$name eq ""} {
        if {$folder eq ""} {
            fail "no file given and SIGNOFF_DIR is not set"
        }
        set name [file join $folder mapdc.dat]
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

source [file join [file dirname [file normalize [info script]]] table.tcl]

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
    global gs xFirst xLast slack
    set next [interpolate $gs $x]
    if {$next < $xFirst - $slack || $next > $xLast + $slack} {
        fail [format "orbit leaves the sweep: g(%.6f) = %.6f, sweep %.6f to %.6f V" \
                $x $next $xFirst $xLast]
    }
    return [expr {min(max($next, $xFirst), $xLast)}]
}

# sums over samples 0 .. k-1 for every k
proc prefix_sums {} {
    global xs gs sum
    set s0 0.0; set s1 0.0; set s2 0.0; set sg 0.0; set sxg 0.0
    set sum(0) {0.0}; set sum(1) {0.0}; set sum(2) {0.0}; set sum(g) {0.0}; set sum(xg) {0.0}
    set sum(gg) 0.0
    foreach x $xs g $gs {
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
set name [lindex $argv 0]
if {[llength $argv] > 1} {
    fail "usage: tclsh tools/mapfit.tcl ?FILE?"
}
set path [locate $name]
set rows [read_table $path 3]
set count [llength $rows]
if {$count < 100} {
    fail "$path: $count rows, at least 100 needed"
}
set xs {}
set gs {}
set currents {}
foreach row $rows {
    lassign $row x g current
    lappend xs $x
    lappend gs $g
    lappend currents [expr {abs($current)}]
}
for {set i 1} {$i < $count} {incr i} {
    if {[lindex $xs $i] <= [lindex $xs $i-1]} {
        fail "$path: line [lindex $rowLines $i]: x does not increase ([lindex $xs $i-1], [lindex $xs $i])"
    }
}
set xFirst [lindex $xs 0]
set xLast [lindex $xs end]
set span [expr {$xLast - $xFirst}]
# wrdata prints 9 significant digits, so a value within 1 uV of the sweep counts as on it
set slack 1e-6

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
    fail "$path: the three-segment fit has no solution"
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
            $path $slopeFlat $slopeCliff $slopeFollower]
}

# fixed point, first crossing of g(x) = x from above
set fixed ""
for {set i 0} {$i < $count - 1} {incr i} {
    set h0 [expr {[lindex $gs $i] - [lindex $xs $i]}]
    set h1 [expr {[lindex $gs $i+1] - [lindex $xs $i+1]}]
    if {$h0 > 0 && $h1 <= 0} {
        set x0 [lindex $xs $i]
        set fixed [expr {$x0 + $h0 * ([lindex $xs $i+1] - $x0) / ($h0 - $h1)}]
        break
    }
}
if {$fixed eq ""} {
    fail "$path: no fixed point, g(x) never falls through x"
}
set fixedMargin [expr {1000.0 * min($fixed - $b1, $b2 - $fixed)}]

# hold range
set low [tcl::mathfunc::min {*}$gs]
if {$low < $xFirst - $slack} {
    fail [format "%s: lowest g %.6f V is below the sweep" $path $low]
}
set high [step [expr {max($low, $xFirst)}]]
set highNext [step $high]
set rangeMargin [expr {1000.0 * min($low - $b1, $high - $highNext, $highNext - $fixed)}]

# short cycles from 33 starts
set shortPeriod 0
for {set k 0} {$k <= 32} {incr k} {
    set x [expr {$xFirst + $span * $k / 32.0}]
    for {set n 0} {$n < 2000} {incr n} {
        set x [step $x]
    }
    set tail {}
    for {set n 0} {$n < 64} {incr n} {
        set x [step $x]
        lappend tail $x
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
            if {$shortPeriod == 0 || $period < $shortPeriod} {
                set shortPeriod $period
            }
            break
        }
    }
}

# fit residual and current at the 33 points
set squares 0.0
set points {}
for {set k 0} {$k <= 32} {incr k} {
    set x [expr {$xFirst + $span * $k / 32.0}]
    set residual [expr {[interpolate $gs $x] - [fitted $coefficients $b1 $b2 $x]}]
    set squares [expr {$squares + $residual * $residual}]
    lappend points [expr {1e6 * [interpolate $currents $x]}]
}
set fitRms [expr {1000.0 * sqrt($squares / 33.0)}]

# current along one orbit
set x [expr {$xFirst + 0.5 * $span}]
for {set n 0} {$n < 1000} {incr n} {
    set x [step $x]
}
set total 0.0
for {set n 0} {$n < 10000} {incr n} {
    set x [step $x]
    set total [expr {$total + [interpolate $currents $x]}]
}
set orbitCurrent [expr {1e6 * $total / 10000.0}]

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
for {set k 0} {$k <= 32} {incr k} {
    figure [format ivdda_ua_%02d $k] [lindex $points $k] %.4f
}
