#!/usr/bin/env tclsh

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh make_cases.tcl FOLDER"
    exit 1
}
set folder [lindex $argv 0]
file mkdir $folder

proc write_file {name text} {
    set channel [open [file join $::folder $name] w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

# map curves, piecewise linear through knots {x g}, sampled every 1 mV
proc map_value {x knots} {
    lassign [lindex $knots 0] x0 g0
    foreach knot [lrange $knots 1 end] {
        lassign $knot x1 g1
        if {$x <= $x1} {
            return [expr {$g0 + ($g1 - $g0) * ($x - $x0) / ($x1 - $x0)}]
        }
        set x0 $x1
        set g0 $g1
    }
    return $g0
}

# flat top below b1, a straight cliff to (b2, vertex), then a follower of the given slope
proc three_slope {top b1 b2 vertex follower {end 0.95}} {
    return [list [list 0 $top] [list $b1 $top] [list $b2 $vertex] \
            [list $end [expr {$vertex + $follower * ($end - $b2)}]]]
}

# A case is a folder with the four files of the mapdc bench, y being (g - vshift) / 2.
# The one-step points sit on the samples listed in -starts, 17 across the sweep by default,
# with x_next = gain g or, given -residual knots {x r}, g + r; y_held is y + pedestal.
# The default vref lies above every y, so every bit reads 0.
# current: {linear A0 A1} gives A0 + A1 x in amperes, {constant A} gives A
# ripple: the sample at index i is moved by +ripple for even i and -ripple for odd i
proc map_case {name knots args} {
    set options [dict merge {
        -current {linear -1e-6 -2e-6} -ripple 0 -style compact -vshift 0.10 -vref 0.8
        -noise 0.3e-3 -starts {} -gain 1 -residual {} -pedestal 0 -settle {{0.30 0.30}}
    } $args]
    set last [expr {round([lindex $knots end 0] * 1000)}]
    lassign [dict get $options -current] kind a0 a1
    set ripple [dict get $options -ripple]
    set vshift [dict get $options -vshift]
    set ngspice [expr {[dict get $options -style] eq "ngspice"}]
    set number [expr {$ngspice ? "%.8e" : "%.10g"}]

    set xs {}
    set gs {}
    set ys {}
    set rows {}
    for {set i 0} {$i <= $last} {incr i} {
        set x [format $number [expr {$i / 1000.0}]]
        set g [map_value $x $knots]
        set g [format $number [expr {$g + ($i % 2 == 0 ? $ripple : -$ripple)}]]
        set y [format $number [expr {($g - $vshift) / 2.0}]]
        set current [expr {$kind eq "linear" ? $a0 + $a1 * $x : $a0}]
        lappend xs $x
        lappend gs $g
        lappend ys $y
        lappend rows [list $x $g [format [expr {$ngspice ? "%.8e" : "%.6g"}] $current] $y]
    }
    if {$ngspice} {
        set text " v-sweep         g               i(vdda)         y              \n"
    } else {
        set text "v-sweep g i(vdda) y\n"
    }
    foreach row $rows {
        if {$ngspice} {
            append text " [join $row {  }] \n"
        } else {
            append text [join $row " "]\n
        }
    }

    set folder [file join $::folder $name]
    file mkdir $folder
    write_file [file join $name mapdc.dat] $text

    set starts [dict get $options -starts]
    if {[llength $starts] == 0} {
        for {set k 0} {$k <= 16} {incr k} {
            lappend starts [expr {round($k * $last / 16.0)}]
        }
    }
    set text "x_start y_held x_next\n"
    foreach i $starts {
        set x [lindex $xs $i]
        set next [expr {[dict get $options -gain] * [lindex $gs $i]}]
        if {[llength [dict get $options -residual]] > 0} {
            set next [expr {[lindex $gs $i] + [map_value $x [dict get $options -residual]]}]
        }
        set held [expr {[lindex $ys $i] + [dict get $options -pedestal]}]
        append text "$x [format $number $held] [format $number $next]\n"
    }
    write_file [file join $name onestep.dat] $text

    write_file [file join $name bias.dat] [format "vshift vref noise_v\n%.10g %.10g %.10g\n" \
            $vshift [dict get $options -vref] [dict get $options -noise]]

    set text "y_end y_dc\n"
    foreach row [dict get $options -settle] {
        append text [format "%.10g %.10g\n" {*}$row]
    }
    write_file [file join $name settle.dat] $text
}

map_case map_flat_lock [three_slope 0.90 0.45 0.62 0.39 0.5]
map_case map_period2 [three_slope 0.85 0.25 0.47 0.30 0.3] -style ngspice
map_case map_chaotic [three_slope 0.92 0.30 0.49 0.35 0.6] -current {constant 1.5e-6}
map_case map_stable [three_slope 0.90 0.30 0.475 0.55 0.4]
map_case map_ripple [three_slope 0.92 0.30 0.49 0.35 0.6 0.96] -ripple 0.5e-3
map_case map_near_flat [three_slope 0.62 0.55 0.75 0.12 0.5]

# the digits name the range terms from least to greatest:
# 1 is m - x_flat, 2 is M - g(M), 3 is g(M) - x*
map_case map_order_123 [three_slope 0.75 0.10 0.226 0.12 0.8]
map_case map_order_132 [three_slope 0.85 0.20 0.50 0.10 0.7]
map_case map_order_213 [three_slope 0.94 0.10 0.248 0.20 0.9]
map_case map_order_231 [three_slope 0.68 0.10 0.20 0.18 0.9]
map_case map_order_312 [three_slope 0.90 0.45 0.83 0.14 0.5]
map_case map_order_321 [three_slope 0.90 0.15 0.42 0.36 0.4]

map_case map_rising {{0 0.20} {0.30 0.23} {0.60 0.32} {0.95 0.60}}
map_case map_above [three_slope 0.95 0.30 0.45 0.65 0.7]

# the chaotic curve with a loop gain error, x_next = 0.96 g, at one-step points on every knot
map_case map_gain [three_slope 0.92 0.30 0.49 0.35 0.6] \
        -starts {0 100 200 300 400 490 600 700 800 950} -gain 0.96

# one-step points from 0.40 to 0.60 V only, r = 0.1 (x_start - 0.40) between them
map_case map_held_ends [three_slope 0.92 0.30 0.49 0.35 0.6] \
        -starts {400 450 500 550 600} -residual {{0 -0.04} {0.95 0.055}}

# a tent of slopes +2 and -2 between 0.10 and 0.90 V, reflected below 0.10 V; past 0.90 V a
# steep rise to a stable top at 1.05 V, unstable at 0.926 V, ends the band 26 mV above.
# Bits split the next value at 0.5 V. Two first-order steps of 270 mV end the 250 ns
# window at tau 60 and 40 ns.
set tauRise 60e-9
set tauFall 40e-9
map_case map_tent {{0 0.30} {0.10 0.10} {0.50 0.90} {0.90 0.10} {0.93 1.05} {1.20 1.05}} \
        -vref 0.20 -settle [list \
            [list [expr {0.37 - 0.27 * exp(-250e-9 / $tauRise)}] 0.37] \
            [list [expr {0.10 + 0.27 * exp(-250e-9 / $tauFall)}] 0.10]]

# slopes +0.5, -0.5, +0.5: the orbit rests at x* = 0.466667 on the middle segment
map_case map_contracting {{0 0.30} {0.40 0.50} {0.80 0.30} {1.00 0.40}}

# top of slope -0.05 through x* = 0.30 V, so that with 10 mV of noise the bits are nearly
# independent draws of x_n < x_t; vref sets x_t = x* + 2 mV (inside) or x* - 11.5 mV (outside),
# and the pedestal of +0.1 mV on y moves x_t up by 4 mV
set flatTop {{0 0.315} {0.50 0.29} {0.60 0.05} {1.00 0.25}}
proc top_vref {xt} {
    return [expr {(0.30 - 0.05 * ($xt - 0.30) - 0.10) / 2.0}]
}
map_case map_margin_inside $flatTop -noise 10e-3 -vref [top_vref 0.302]
map_case map_margin_outside $flatTop -noise 10e-3 -vref [top_vref 0.2885]
map_case map_margin_pedestal $flatTop -noise 10e-3 -vref [top_vref 0.302] -pedestal 0.1e-3

# bit records: clk at 2 MHz with 2 ns edges, ready and bit with 1 ns edges
set period 500e-9

proc clock_rise {k} {
    return [expr {100e-9 + $k * $::period}]
}

# a waveform is a list of {time value} knots, a step ramps over width from start
proc step_to {waveName start width value} {
    upvar 1 $waveName wave
    set previous [lindex $wave end 1]
    if {$value == $previous} {
        return
    }
    lappend wave [list $start $previous] [list [expr {$start + $width}] $value]
}

# values of a waveform at sorted times
proc sample {wave times} {
    set values {}
    set index 0
    set last [expr {[llength $wave] - 1}]
    foreach time $times {
        while {$index < $last && [lindex $wave $index+1 0] < $time} {
            incr index
        }
        lassign [lindex $wave $index] t0 v0
        if {$index == $last || $time <= $t0} {
            lappend values $v0
            continue
        }
        lassign [lindex $wave $index+1] t1 v1
        lappend values [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }
    return $values
}

# bits: the levels at the rising edges once ready is high
# -ready: ready rises 3 ns after this rising edge, or never for -1
# -before: the level at every other rising edge
# -falling: levels at the falling edges of the cycles with ready, set mid-way through the high phase
proc bits_case {name bits args} {
    set options [dict merge {-high 1.8 -ready 10 -before 0 -falling {} -extra 3} $args]
    set high [dict get $options -high]
    set readyEdge [dict get $options -ready]
    set falling [dict get $options -falling]
    set first [expr {$readyEdge < 0 ? 0 : $readyEdge + 1}]
    set cycles [expr {$first + [llength $bits] + [dict get $options -extra]}]

    set levels {}
    for {set k 0} {$k < $cycles} {incr k} {
        set index [expr {$k - $first}]
        if {$index < 0 || $index >= [llength $bits]} {
            lappend levels [dict get $options -before]
        } else {
            lappend levels [lindex $bits $index]
        }
    }

    set clk {{0 0}}
    set ready {{0 0}}
    set bit [list [list 0 [expr {[lindex $levels 0] * $high}]]]
    for {set k 0} {$k < $cycles} {incr k} {
        set rise [clock_rise $k]
        step_to clk $rise 2e-9 $high
        step_to clk [expr {$rise + 250e-9}] 2e-9 0
        if {$k == $readyEdge} {
            step_to ready [expr {$rise + 3e-9}] 1e-9 $high
        }
        set index [expr {$k - $first}]
        if {$index >= 0 && $index < [llength $falling]} {
            step_to bit [expr {$rise + 100e-9}] 1e-9 [expr {[lindex $falling $index] * $high}]
        }
        if {$k + 1 < $cycles} {
            step_to bit [expr {$rise + 255e-9}] 1e-9 [expr {[lindex $levels $k+1] * $high}]
        }
    }
    set end [expr {[clock_rise $cycles]}]

    set times {0}
    foreach wave [list $clk $ready $bit] {
        foreach knot $wave {
            lappend times [lindex $knot 0]
        }
    }
    lappend times $end
    set times [lsort -real -unique $times]

    set text "time v(clk) v(ready) v(bit)\n"
    foreach time $times c [sample $clk $times] r [sample $ready $times] b [sample $bit $times] {
        append text [format "%.10g %.6g %.6g %.6g\n" $time $c $r $b]
    }
    write_file $name $text
}

proc repeat {pattern count} {
    set bits {}
    while {[llength $bits] < $count} {
        lappend bits {*}$pattern
    }
    return [lrange $bits 0 $count-1]
}

# 16-bit Fibonacci LFSR, taps 16 14 13 11, output the low bit
proc lfsr {seed count} {
    set state $seed
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        lappend bits [expr {$state & 1}]
        set feedback [expr {($state ^ ($state >> 2) ^ ($state >> 3) ^ ($state >> 5)) & 1}]
        set state [expr {($state >> 1) | ($feedback << 15)}]
    }
    return $bits
}

set random [lfsr 0x1234 128]
set inverse {}
foreach b $random {
    lappend inverse [expr {1 - $b}]
}

bits_case bits_alternating.dat [repeat {1 0} 128] -high 1.62
bits_case bits_ones.dat [repeat {1} 128]
bits_case bits_period3.dat [repeat {1 1 0} 128]
bits_case bits_lfsr.dat $random -high 1.98
bits_case bits_edges.dat $random -falling $inverse
bits_case bits_ready_late.dat $random -ready 40 -before 1
bits_case bits_short.dat [lrange $random 0 99]
bits_case bits_no_ready.dat [repeat {1 0} 128] -ready -1 -before 1
