source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set mapfit [file join $root tools mapfit.tcl]
set inputs {mapdc onestep bias settle}

# run on the four files of a case, any of them replaced by {input path ...}
proc run_case {name {replace {}}} {
    set paths {}
    foreach input $::inputs {
        if {[dict exists $replace $input]} {
            lappend paths [dict get $replace $input]
        } else {
            lappend paths [file join $::caseDir $name $input.dat]
        }
    }
    return [run_tool $::mapfit $paths]
}

# rows of {name expected tolerance}
proc answers {figures} {
    set rows {}
    foreach {name value} $figures {
        switch -glob -- $name {
            short_period - chaos_margin_mv { set tolerance 0 }
            *_mv { set tolerance 0.01 }
            *_v { set tolerance 2e-6 }
            *_ua* { set tolerance 2e-4 }
            default { set tolerance 1e-3 }
        }
        lappend rows $name $value $tolerance
    }
    return $rows
}

# the current column is -(1 + 2x) uA unless noted, so I = 1 + 2x at the 33 points
set linearPoints {ivdda_ua_00 1.0 ivdda_ua_08 1.475 ivdda_ua_16 1.95 ivdda_ua_32 2.9}

# the curves below are flat, then a straight cliff, then a follower; x* = (T - s b1) / (1 - s)
# on the cliff, m is the vertex, M = g(m), and the range terms are m - b1, M - g(M), g(M) - x*.
# Their one-step points lie on the DC curve, so E = g, and vref lies above every y.
set cases {}

# T 0.90 to 0.45, cliff -3 to (0.62, 0.39), follower 0.5: x* = 2.25 / 4 = 0.5625,
# M = 0.90 on the flat top, g(M) = 0.39 + 0.5 * 0.28 = 0.53, terms -60, 370, -32.5 mV.
# The orbit 0.90, 0.53, 0.66, 0.41 returns to the flat top, a period-4 lock, mean x 0.625.
dict set cases map_flat_lock [answers [list \
        slope_steep 3 slope_flat 0 slope_cliff -3 slope_follower 0.5 \
        x_flat_v 0.45 x_vertex_v 0.62 x_fixed_v 0.5625 fixed_margin_mv 57.5 \
        m_v 0.39 big_m_v 0.90 range_margin_mv -60 short_period 4 \
        fit_rms_mv 0 orbit_current_ua 2.25 {*}$linearPoints]]

# VDDA 0.60 V, vshift 0.25 V: T 0.85 to 0.25, cliff -2.5 to (0.47, 0.30), follower 0.3,
# written as ngspice prints it: x* = 1.475 / 3.5 = 0.421429, M = 0.725, g(M) = 0.3765,
# terms 50, 348.5, -44.929 mV. The stable 2-cycle is 0.343714 and 0.615714.
dict set cases map_period2 [answers [list \
        slope_steep 2.5 slope_flat 0 slope_cliff -2.5 slope_follower 0.3 \
        x_flat_v 0.25 x_vertex_v 0.47 x_fixed_v 0.421429 fixed_margin_mv 48.571 \
        m_v 0.30 big_m_v 0.725 range_margin_mv -44.929 short_period 2 \
        fit_rms_mv 0 orbit_current_ua 1.959429 {*}$linearPoints]]

# T 0.92 to 0.30, cliff -3 to (0.49, 0.35), follower 0.6, constant +1.5 uA:
# x* = 1.82 / 4 = 0.455, M = 0.77, g(M) = 0.518, terms 50, 252, 63 mV.
# At most two follower steps run before a cliff step, and 3 * 0.6 * 0.6 > 1, so no cycle attracts.
dict set cases map_chaotic [answers {
        slope_steep 3 slope_flat 0 slope_cliff -3 slope_follower 0.6
        x_flat_v 0.30 x_vertex_v 0.49 x_fixed_v 0.455 fixed_margin_mv 35
        m_v 0.35 big_m_v 0.77 range_margin_mv 50 short_period 0
        fit_rms_mv 0 orbit_current_ua 1.5 ivdda_ua_00 1.5 ivdda_ua_32 1.5
        entropy_bits 0 ones_fraction 0 chaos_margin_mv -200 settle_mv 0 onestep_rms_mv 0
        noise_mv 0.3}]

# vertex (0.475, 0.55) above the diagonal: x* = 0.55 + 0.4 (x* - 0.475) on the follower = 0.60,
# 125 mV past the cliff. M = 0.58, g(M) = 0.592, terms 250, -12, -8 mV. x* attracts, and the
# noisy orbit stays on the follower, log2 0.4 = -1.321928.
dict set cases map_stable [answers [list \
        slope_steep 2 slope_cliff -2 slope_follower 0.4 x_flat_v 0.30 x_vertex_v 0.475 \
        x_fixed_v 0.60 fixed_margin_mv -125 m_v 0.55 big_m_v 0.58 range_margin_mv -12 \
        short_period 1 orbit_current_ua 2.2 {*}$linearPoints \
        lyapunov_bits -1.321928 entropy_bits 0 chaos_margin_mv -200]]

# x* 20 mV above the flat top's end: T 0.62 to 0.55, cliff -2.5 to (0.75, 0.12):
# x* = 1.995 / 3.5 = 0.57, M = 0.62, g(M) = 0.445, terms -430, 175, -125 mV, lock 0.62 and 0.445
dict set cases map_near_flat [answers [list \
        slope_steep 2.5 slope_cliff -2.5 slope_follower 0.5 x_flat_v 0.55 x_vertex_v 0.75 \
        x_fixed_v 0.57 fixed_margin_mv 20 m_v 0.12 big_m_v 0.62 range_margin_mv -430 \
        short_period 2 orbit_current_ua 2.065 {*}$linearPoints]]

# each range term least in turn; terms m - b1, M - g(M), g(M) - x* in mV.
# In 123, 213 and 231 m lies above b1, and at most 3 follower steps at 0.8 or 4 at 0.9 run
# before a cliff step at -5, so every cycle expands and short_period is 0.
# T 0.75, b1 0.10, cliff -5 to (0.226, 0.12), follower 0.8: x* 0.208333, terms 20, 190.8, 250.867
dict set cases map_order_123 [answers {
        slope_steep 5 slope_follower 0.8 x_flat_v 0.10 x_vertex_v 0.226
        x_fixed_v 0.208333 fixed_margin_mv 17.667 m_v 0.12 big_m_v 0.65
        range_margin_mv 20 short_period 0}]

# T 0.85, b1 0.20, cliff -2.5 to (0.50, 0.10), follower 0.7: x* 0.385714, terms -100, 505, -40.714;
# the lock 0.85, 0.345, 0.4875, 0.13125 has mean x 0.4534375
dict set cases map_order_132 [answers {
        slope_steep 2.5 slope_follower 0.7 x_flat_v 0.20 x_vertex_v 0.50
        x_fixed_v 0.385714 fixed_margin_mv 114.286 m_v 0.10 big_m_v 0.85
        range_margin_mv -100 short_period 4 orbit_current_ua 1.906875}]

# T 0.94, b1 0.10, cliff -5 to (0.248, 0.20), follower 0.9: x* 0.24, terms 100, 67.2, 132.8
dict set cases map_order_213 [answers {
        slope_steep 5 slope_follower 0.9 x_flat_v 0.10 x_vertex_v 0.248
        x_fixed_v 0.24 fixed_margin_mv 8 m_v 0.20 big_m_v 0.44
        range_margin_mv 67.2 short_period 0}]

# T 0.68, b1 0.10, cliff -5 to (0.20, 0.18), follower 0.9: x* 0.196667, terms 80, 28, 55.333
dict set cases map_order_231 [answers {
        slope_steep 5 slope_follower 0.9 x_flat_v 0.10 x_vertex_v 0.20
        x_fixed_v 0.196667 fixed_margin_mv 3.333 m_v 0.18 big_m_v 0.28
        range_margin_mv 28 short_period 0}]

# T 0.90, b1 0.45, cliff -2 to (0.83, 0.14), follower 0.5: x* 0.60, nearer b1, terms -310, 725, -425;
# the lock 0.90 and 0.175 has mean x 0.5375
dict set cases map_order_312 [answers {
        slope_steep 2 slope_follower 0.5 x_flat_v 0.45 x_vertex_v 0.83
        x_fixed_v 0.60 fixed_margin_mv 150 m_v 0.14 big_m_v 0.90
        range_margin_mv -425 short_period 2 orbit_current_ua 2.075}]

# T 0.90, b1 0.15, cliff -2 to (0.42, 0.36), follower 0.4: x* 0.40, terms 210, 96, -16;
# the 2-cycle 0.373333 and 0.453333 attracts (slope product -0.8)
dict set cases map_order_321 [answers {
        slope_steep 2 slope_follower 0.4 x_flat_v 0.15 x_vertex_v 0.42
        x_fixed_v 0.40 fixed_margin_mv 20 m_v 0.36 big_m_v 0.48
        range_margin_mv -16 short_period 2 orbit_current_ua 1.826667}]

# the chaotic curve swept to 0.96 V with +-0.5 mV on even and odd samples: the 33 points fall
# on even samples every 30 mV, and the fit hardly follows an alternating ripple
dict set cases map_ripple {
    fit_rms_mv 0.5 0.005 x_flat_v 0.30 2e-6 x_vertex_v 0.49 2e-6 slope_cliff -3 0.01
    ivdda_ua_16 1.96 2e-4
}

# the chaotic curve with x_next = 0.96 g at one-step points on every knot, so E = 0.96 g:
# cliff -2.88, follower 0.576, x* = 1.7472 / 3.88 = 0.450309, m = 0.336, M = 0.779520,
# E(M) = 0.502764, terms 36, 276.756, 52.455 mV, and the rms of 0.04 g over the ten points
# is 28.203 mV
dict set cases map_gain [answers [list \
        slope_steep 2.88 slope_flat 0 slope_cliff -2.88 slope_follower 0.576 x_flat_v 0.30 \
        x_vertex_v 0.49 x_fixed_v 0.450309 fixed_margin_mv 39.691 m_v 0.336 big_m_v 0.779520 \
        range_margin_mv 36 fit_rms_mv 0 onestep_rms_mv 28.203 {*}$linearPoints]]

# the chaotic curve with r = 0.1 (x_start - 0.40) at points from 0.40 to 0.60 V only, held at
# 0 below and 20 mV above: m = 0.35 + 0.009 at the vertex, M = g(0.359) = 0.743 with r = 0,
# and x* = 1.78 / 3.9 = 0.456410 on the cliff where r rises. Extrapolated ends would give
# M = 0.7389.
dict set cases map_held_ends [answers {
        m_v 0.359 big_m_v 0.743 x_fixed_v 0.456410}]

# slopes of magnitude 0.5 with the orbit resting on the falling one; every bit is 0
dict set cases map_contracting [answers {
        lyapunov_bits -1 x_fixed_v 0.466667 entropy_bits 0 ones_fraction 0
        chaos_margin_mv -200 short_period 1}]

# Top of slope s = -0.05 through x* = 0.30 V and 10 mV of noise: x_n has mean x* + d / 1.05
# and deviation 10.0125 mV, and a bit is x_n < x_t. The MCV estimate is the lesser and
# reaches 0.5 bit where the common value has p = 0.703386, z = 0.5347, so |mean - x_t| must
# stay within 5.354 mV. x_t = x* + 2 mV: d from -3.52 to 7.72 mV, margin 3, p(1) = 0.5792.
# x_t = x* - 11.5 mV: d from -17.70 to -6.45 mV, margin -7, p(1) = 0.1254.
# A pedestal of +0.1 mV on y moves x_t to x* + 6 mV: d from 0.68 to 11.92 mV, margin -1,
# p(1) = 0.7255; with its sign swapped the margin would be 3.
set top {slope_flat -0.05 x_fixed_v 0.30 lyapunov_bits -4.321928 short_period 1}
dict set cases map_margin_inside [answers [concat $top {chaos_margin_mv 3}]]
dict lappend cases map_margin_inside ones_fraction 0.5792 0.005
dict set cases map_margin_outside [answers [concat $top {chaos_margin_mv -7}]]
dict lappend cases map_margin_outside ones_fraction 0.1254 0.005
dict set cases map_margin_pedestal [answers [concat $top {chaos_margin_mv -1}]]
dict lappend cases map_margin_pedestal ones_fraction 0.7255 0.005

# Tent of slopes 2 and -2, bits split at its middle: both figures near 1 bit, the MCV
# estimate of fair bits being 0.988 at best. The band ends where the peak and the noise reach
# the trap's unstable point 26.1 mV above, at 24 or 25 mV. The two steps of 270 mV end
# 270 exp(-250 / 60) = 4.186 mV and 270 exp(-250 / 40) = 0.521 mV short.
dict set cases map_tent {
        lyapunov_bits 1 0.01 entropy_bits 1 0.03 ones_fraction 0.5 0.01 lag1 0 0.02
        chaos_margin_mv 24.5 0.5 vref_best_v 0.2 1e-3 entropy_best_bits 1 0.03
        settle_mv 4.186 0.001 noise_mv 0.3 1e-9}

foreach {name rows} $cases {
    test mapfit-answer-$name "known answers of $name" -body {
        misses [run_case $name] $rows
    } -result {}
}

test mapfit-output-names {every figure is printed once, in order} -body {
    lassign [run_case map_margin_inside] status output
    set names {}
    foreach {name value} [figure_list $output] {
        lappend names $name
    }
    set expected {slope_steep fixed_margin_mv range_margin_mv short_period fit_rms_mv
        orbit_current_ua x_flat_v x_vertex_v slope_flat slope_cliff slope_follower
        x_fixed_v m_v big_m_v entropy_bits lyapunov_bits ones_fraction lag1 chaos_margin_mv
        vref_best_v entropy_best_bits settle_mv onestep_rms_mv loop_gain x_share lift_v noise_mv}
    for {set k 0} {$k <= 32} {incr k} {
        lappend expected [format ivdda_ua_%02d $k]
    }
    expr {$names eq $expected ? "ok" : $names}
} -result ok

test mapfit-unbalanced {no threshold within the ones-fraction limits and constant bits} -body {
    lassign [run_case map_contracting] status output errors
    list $status [dict exists [figure_list $output] vref_best_v] \
            [dict exists [figure_list $output] lag1] \
            [regexp {vref_best_v and entropy_best_bits are not printed} $errors] \
            [regexp {every bit along the orbit is 0, so lag1 is not printed} $errors]
} -result {0 0 0 1 1}

test mapfit-positive-current {the current read with either sign} -body {
    set lines {}
    foreach line [split [string trimright [read_text [file join $caseDir map_period2 mapdc.dat]] \n] \n] {
        lappend lines [string map {-1. 1.} $line]
    }
    set path [write_text [file join $scratchDir positive.dat] "[join $lines \n]\n"]
    misses [run_case map_period2 [list mapdc $path]] [answers $linearPoints]
} -result {}

# file lookup
test mapfit-signoff-default {no FILE reads the four files in SIGNOFF_DIR} -body {
    set folder [file join $scratchDir signoff]
    file mkdir $folder
    foreach input $inputs {
        file copy -force [file join $caseDir map_margin_inside $input.dat] $folder
    }
    misses [run_tool $mapfit {} [list SIGNOFF_DIR $folder]] {slope_steep 2.4 1e-3 chaos_margin_mv 3 0}
} -result {}

test mapfit-signoff-relative {relative FILEs missing here are read from SIGNOFF_DIR} -body {
    misses [run_tool $mapfit {mapdc.dat onestep.dat} [list SIGNOFF_DIR [file join $caseDir map_chaotic]]] \
            {slope_steep 3 1e-3}
} -result {}

test mapfit-signoff-partial {files not given are read from SIGNOFF_DIR} -body {
    misses [run_tool $mapfit [list [file join $caseDir map_gain mapdc.dat]] \
            [list SIGNOFF_DIR [file join $caseDir map_gain]]] {slope_cliff -2.88 1e-3}
} -result {}

test mapfit-no-directory {no FILE and no SIGNOFF_DIR} -body {
    refused [run_tool $mapfit {}] {no mapdc.dat given and SIGNOFF_DIR is not set}
} -result refused

test mapfit-no-directory-settle {three files and no SIGNOFF_DIR} -body {
    set folder [file join $caseDir map_chaotic]
    refused [run_tool $mapfit [list [file join $folder mapdc.dat] [file join $folder onestep.dat] \
            [file join $folder bias.dat]]] {no settle.dat given and SIGNOFF_DIR is not set}
} -result refused

test mapfit-usage {five files} -body {
    refused [run_tool $mapfit {a.dat b.dat c.dat d.dat e.dat}] {usage}
} -result refused

# bad input
proc case_lines {name input} {
    set text [read_text [file join $::caseDir $name $input.dat]]
    return [split [string trimright $text \n] \n]
}

proc bad_case {name lines} {
    return [write_text [file join $::scratchDir $name] "[join $lines \n]\n"]
}

# run the chaotic case with one input replaced by these lines
proc bad_input {input name lines} {
    return [run_case map_chaotic [list $input [bad_case $name $lines]]]
}

set chaoticLines [case_lines map_chaotic mapdc]

foreach input $inputs {
    test mapfit-missing-$input "missing $input file" -body {
        refused [run_case map_chaotic [list $input [file join $scratchDir nothing.dat]]] \
                {nothing.dat: no such file}
    } -result refused

    test mapfit-empty-$input "empty $input file" -body {
        refused [run_case map_chaotic [list $input [write_text [file join $scratchDir empty.dat] ""]]] \
                {empty.dat: empty file, no header}
    } -result refused
}

test mapfit-missing-relative {missing relative file, also absent from SIGNOFF_DIR} -body {
    refused [run_tool $mapfit {nothing.dat} [list SIGNOFF_DIR [file join $caseDir map_chaotic]]] \
            {no such file}
} -result refused

test mapfit-header-only {header and no rows} -body {
    refused [bad_input mapdc header_only.dat [lrange $chaoticLines 0 0]] {0 rows}
} -result refused

test mapfit-no-header {rows without a header} -body {
    refused [bad_input mapdc no_header.dat [lrange $chaoticLines 1 end]] {line 1: no header}
} -result refused

test mapfit-garbled-word {a word in a row} -body {
    refused [bad_input mapdc garbled.dat [lreplace $chaoticLines 500 500 "0.499 abc 1.5e-06 0.41"]] \
            {line 501: 'abc' is not a number}
} -result refused

test mapfit-three-columns {the DC sweep without y} -body {
    set lines {}
    foreach line $chaoticLines {
        lappend lines [join [lrange $line 0 2]]
    }
    refused [bad_input mapdc three_columns.dat $lines] {line 2: expected 4 numbers, found 3}
} -result refused

test mapfit-long-row {a row of five numbers} -body {
    refused [bad_input mapdc five_columns.dat \
            [lreplace $chaoticLines 300 300 "0.299 0.92 1.5e-06 0.41 0"]] {line 301: expected 4 numbers}
} -result refused

test mapfit-nan {nan in a row} -body {
    refused [bad_input mapdc nan.dat [lreplace $chaoticLines 700 700 "0.699 0.5 1.5e-06 nan"]] \
            {line 701: 'nan' is not a number}
} -result refused

test mapfit-truncated {a file cut inside a row} -body {
    set text "[join [lrange $chaoticLines 0 400] \n]\n0.40"
    refused [run_case map_chaotic [list mapdc [write_text [file join $scratchDir cut.dat] $text]]] \
            {line 402: expected 4 numbers}
} -result refused

# a 10 mV sweep of the chaotic curve to 0.99 V has 100 rows
proc coarse_rows {count} {
    set lines {"v-sweep g i(vdda) y"}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$i / 100.0}]
        if {$x <= 0.30} {
            set g 0.92
        } elseif {$x <= 0.49} {
            set g [expr {0.92 - 3.0 * ($x - 0.30)}]
        } else {
            set g [expr {0.35 + 0.6 * ($x - 0.49)}]
        }
        lappend lines [format "%.10g %.10g 1.5e-06 %.10g" $x $g [expr {($g - 0.10) / 2.0}]]
    }
    return $lines
}

test mapfit-100-rows {100 rows are enough} -body {
    misses [bad_input mapdc rows100.dat [coarse_rows 100]] \
            {slope_steep 3 1e-3 x_flat_v 0.30 2e-6 x_vertex_v 0.49 2e-6 onestep_rms_mv 0 1e-6}
} -result {}

test mapfit-99-rows {99 rows are too few} -body {
    refused [bad_input mapdc rows99.dat [coarse_rows 99]] {99 rows, at least 100}
} -result refused

test mapfit-not-increasing {two rows swapped} -body {
    set lines $chaoticLines
    set lines [lreplace $lines 600 601 [lindex $lines 601] [lindex $lines 600]]
    refused [bad_input mapdc swapped.dat $lines] {line 602: x does not increase}
} -result refused

test mapfit-repeated-x {a row repeated} -body {
    set lines [linsert $chaoticLines 200 [lindex $chaoticLines 200]]
    refused [bad_input mapdc repeated.dat $lines] {line 202: x does not increase}
} -result refused

test mapfit-no-fixed-point {E above x over the whole sweep} -body {
    refused [run_case map_above] {no fixed point}
} -result refused

test mapfit-no-falling {a rising curve} -body {
    refused [run_case map_rising] {no falling segment}
} -result refused

test mapfit-leaves-sweep {the chaotic curve swept only to 0.80 V, below its flat top} -body {
    set onestep {}
    foreach line [case_lines map_chaotic onestep] {
        if {![string is double -strict [lindex $line 0]] || [lindex $line 0] <= 0.80} {
            lappend onestep $line
        }
    }
    refused [run_case map_chaotic [list mapdc [bad_case to080.dat [lrange $chaoticLines 0 801]] \
            onestep [bad_case onestep080.dat $onestep]]] {leaves the sweep}
} -result refused

# one-step points
set onestepLines [case_lines map_chaotic onestep]

test mapfit-onestep-garbled {a word in a one-step row} -body {
    refused [bad_input onestep garbled_onestep.dat [lreplace $onestepLines 3 3 "0.178 0.41 x"]] \
            {line 4: 'x' is not a number}
} -result refused

test mapfit-onestep-column {a one-step row without x_next} -body {
    refused [bad_input onestep two_onestep.dat [lreplace $onestepLines 3 3 "0.178 0.41"]] \
            {line 4: expected 3 numbers, found 2}
} -result refused

test mapfit-onestep-four {four one-step points are too few} -body {
    refused [bad_input onestep four_onestep.dat [lrange $onestepLines 0 4]] \
            {4 one-step points, at least 5 needed}
} -result refused

# five across the range, since points on the flat top alone leave the loop fit undecided
set fiveRows {0 1 5 9 13 17}

test mapfit-onestep-five {five one-step points are enough} -body {
    misses [bad_input onestep five_onestep.dat [lmap k $fiveRows {lindex $onestepLines $k}]] \
            {slope_steep 3 1e-3}
} -result {}

test mapfit-onestep-order {one-step points out of order give the same figures} -body {
    set lines [lreplace $onestepLines 6 7 [lindex $onestepLines 7] [lindex $onestepLines 6]]
    misses [bad_input onestep order_onestep.dat $lines] {slope_steep 3 1e-3}
} -result {}

test mapfit-onestep-repeat {two one-step points at the same x_start} -body {
    set lines [lreplace $onestepLines 7 7 [lindex $onestepLines 6]]
    refused [bad_input onestep repeat_onestep.dat $lines] {line 8: x_start repeats}
} -result refused

test mapfit-onestep-outside {x_start past the end of the sweep} -body {
    refused [bad_input onestep outside_onestep.dat [concat $onestepLines {"0.96 0.2 0.6"}]] \
            {line 19: x_start 0.960000 V is outside the sweep}
} -result refused

# loop fit
# one-step points of the chaotic case with x_next = G y_held + a x_start + c
proc loop_points {gain share lift} {
    set lines [list [lindex $::onestepLines 0]]
    foreach line [lrange $::onestepLines 1 end] {
        lassign $line start held
        lappend lines [format "%.10g %.10g %.10g" $start $held \
                [expr {$gain * $held + $share * $start + $lift}]]
    }
    return $lines
}

test mapfit-loop-known {G, a and c recovered from exact points} -body {
    misses [bad_input onestep loop_known.dat [loop_points 1.8 0.09 0.12]] \
            {loop_gain 1.8 1e-3 x_share 0.09 1e-3 lift_v 0.12 1e-5}
} -result {}

test mapfit-loop-other {a second set, the share larger than the lift} -body {
    misses [bad_input onestep loop_other.dat [loop_points 1.25 0.16 0.05]] \
            {loop_gain 1.25 1e-3 x_share 0.16 1e-3 lift_v 0.05 1e-5}
} -result {}

test mapfit-loop-five {five points are enough for the fit} -body {
    set lines [loop_points 1.8 0.09 0.12]
    misses [bad_input onestep loop_five.dat [lmap k $fiveRows {lindex $lines $k}]] \
            {loop_gain 1.8 1e-3 x_share 0.09 1e-3 lift_v 0.12 1e-5}
} -result {}

test mapfit-loop-four {four points are too few} -body {
    refused [bad_input onestep loop_four.dat [lrange [loop_points 1.8 0.09 0.12] 0 4]] \
            {4 one-step points, at least 5 needed}
} -result refused

test mapfit-loop-garbled {a word in place of y_held} -body {
    set lines [loop_points 1.8 0.09 0.12]
    lset lines 5 [lreplace [lindex $lines 5] 1 1 y]
    refused [bad_input onestep loop_garbled.dat $lines] {line 6: 'y' is not a number}
} -result refused

test mapfit-loop-singular {y_held a fixed share of x_start leaves G and a apart undecided} -body {
    set lines [list [lindex $onestepLines 0]]
    foreach line [lrange $onestepLines 1 end] {
        lassign $line start - next
        lappend lines [format "%.10g %.10g %.10g" $start [expr {0.5 * $start}] $next]
    }
    refused [bad_input onestep loop_singular.dat $lines] {singular}
} -result refused

# bias taps and noise
set biasLines [case_lines map_chaotic bias]

test mapfit-bias-garbled {a garbled noise} -body {
    refused [bad_input bias garbled_bias.dat [list [lindex $biasLines 0] "0.1 0.8 0.3m"]] \
            {line 2: '0.3m' is not a number}
} -result refused

test mapfit-bias-column {no noise column} -body {
    refused [bad_input bias column_bias.dat [list [lindex $biasLines 0] "0.1 0.8"]] \
            {line 2: expected 3 numbers, found 2}
} -result refused

test mapfit-bias-rows {two bias rows} -body {
    refused [bad_input bias rows_bias.dat [linsert $biasLines end [lindex $biasLines 1]]] \
            {2 rows, exactly one expected}
} -result refused

test mapfit-bias-no-row {a header alone} -body {
    refused [bad_input bias header_bias.dat [lrange $biasLines 0 0]] {0 rows, exactly one expected}
} -result refused

test mapfit-bias-zero-noise {no hold noise} -body {
    refused [bad_input bias zero_bias.dat [list [lindex $biasLines 0] "0.1 0.8 0"]] \
            {line 2: hold noise 0 V is not positive}
} -result refused

test mapfit-bias-negative-noise {a negative hold noise} -body {
    refused [bad_input bias negative_bias.dat [list [lindex $biasLines 0] "0.1 0.8 -3e-4"]] \
            {hold noise -0.0003 V is not positive}
} -result refused

# settling steps
test mapfit-settle-garbled {a garbled settling row} -body {
    refused [bad_input settle garbled_settle.dat {"y_end y_dc" "0.36 -"}] {line 2: '-' is not a number}
} -result refused

test mapfit-settle-column {a settling row without its DC value} -body {
    refused [bad_input settle column_settle.dat {"y_end y_dc" "0.36"}] \
            {line 2: expected 2 numbers, found 1}
} -result refused

test mapfit-settle-no-row {no settling step} -body {
    refused [bad_input settle header_settle.dat {"y_end y_dc"}] {no steps}
} -result refused

test mapfit-settle-sign {the worst step counts in either direction} -body {
    misses [bad_input settle sign_settle.dat {"y_end y_dc" "0.365 0.37" "0.107 0.10"}] \
            {settle_mv 7 1e-6}
} -result {}

# planted bugs: every patch must make at least one known answer miss; the cases that catch
# most of them run first
set catchOrder {map_flat_lock map_period2 map_margin_inside map_margin_pedestal}
foreach name [dict keys $cases] {
    if {$name ni $catchOrder} {
        lappend catchOrder $name
    }
}

proc catches {patchName} {
    set copy [planted_copy mapfit.tcl $patchName]
    foreach name $::catchOrder {
        set rows [dict get $::cases $name]
        set paths {}
        foreach input $::inputs {
            lappend paths [file join $::caseDir $name $input.dat]
        }
        if {[llength [misses [run_tool $copy $paths] $rows]] > 0} {
            return "caught by $name"
        }
    }
    return missed
}

foreach patch [lsort [glob -nocomplain -directory $plantedDir -tails mapfit_*.patch]] {
    test planted-[file rootname $patch] "the known answers catch $patch" -body {
        catches $patch
    } -match glob -result {caught by *}
}

test planted-mapfit-present {the planted bugs of mapfit are there} -body {
    llength [glob -nocomplain -directory $plantedDir mapfit_*.patch]
} -result 8

cleanupTests
