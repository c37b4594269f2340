source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set mapfit [file join $root tools mapfit.tcl]

# rows of {name expected tolerance}
proc answers {figures} {
    set rows {}
    foreach {name value} $figures {
        switch -glob -- $name {
            *_mv { set tolerance 0.01 }
            *_v { set tolerance 2e-6 }
            *_ua* { set tolerance 2e-4 }
            short_period { set tolerance 0 }
            default { set tolerance 1e-3 }
        }
        lappend rows $name $value $tolerance
    }
    return $rows
}

# the current column is -(1 + 2x) uA unless noted, so I = 1 + 2x at the 33 points
set linearPoints {ivdda_ua_00 1.0 ivdda_ua_08 1.475 ivdda_ua_16 1.95 ivdda_ua_32 2.9}

# the curves below are flat, then a straight cliff, then a follower; x* = (T - s b1) / (1 - s)
# on the cliff, m is the vertex, M = g(m), and the range terms are m - b1, M - g(M), g(M) - x*
set cases {}

# T 0.90 to 0.45, cliff -3 to (0.62, 0.39), follower 0.5: x* = 2.25 / 4 = 0.5625,
# M = 0.90 on the flat top, g(M) = 0.39 + 0.5 * 0.28 = 0.53, terms -60, 370, -32.5 mV.
# The orbit 0.90, 0.53, 0.66, 0.41 returns to the flat top, a period-4 lock, mean x 0.625.
dict set cases map_flat_lock.dat [answers [list \
        slope_steep 3 slope_flat 0 slope_cliff -3 slope_follower 0.5 \
        x_flat_v 0.45 x_vertex_v 0.62 x_fixed_v 0.5625 fixed_margin_mv 57.5 \
        m_v 0.39 big_m_v 0.90 range_margin_mv -60 short_period 4 \
        fit_rms_mv 0 orbit_current_ua 2.25 {*}$linearPoints]]

# VDDA 0.60 V, vshift 0.25 V: T 0.85 to 0.25, cliff -2.5 to (0.47, 0.30), follower 0.3,
# written as ngspice prints it: x* = 1.475 / 3.5 = 0.421429, M = 0.725, g(M) = 0.3765,
# terms 50, 348.5, -44.929 mV. The stable 2-cycle is 0.343714 and 0.615714.
dict set cases map_period2.dat [answers [list \
        slope_steep 2.5 slope_flat 0 slope_cliff -2.5 slope_follower 0.3 \
        x_flat_v 0.25 x_vertex_v 0.47 x_fixed_v 0.421429 fixed_margin_mv 48.571 \
        m_v 0.30 big_m_v 0.725 range_margin_mv -44.929 short_period 2 \
        fit_rms_mv 0 orbit_current_ua 1.959429 {*}$linearPoints]]

# T 0.92 to 0.30, cliff -3 to (0.49, 0.35), follower 0.6, constant +1.5 uA:
# x* = 1.82 / 4 = 0.455, M = 0.77, g(M) = 0.518, terms 50, 252, 63 mV.
# At most two follower steps run before a cliff step, and 3 * 0.6 * 0.6 > 1, so no cycle attracts.
dict set cases map_chaotic.dat [answers {
        slope_steep 3 slope_flat 0 slope_cliff -3 slope_follower 0.6
        x_flat_v 0.30 x_vertex_v 0.49 x_fixed_v 0.455 fixed_margin_mv 35
        m_v 0.35 big_m_v 0.77 range_margin_mv 50 short_period 0
        fit_rms_mv 0 orbit_current_ua 1.5 ivdda_ua_00 1.5 ivdda_ua_32 1.5}]

# vertex (0.475, 0.55) above the diagonal: x* = 0.55 + 0.4 (x* - 0.475) on the follower = 0.60,
# 125 mV past the cliff. M = 0.58, g(M) = 0.592, terms 250, -12, -8 mV. x* attracts.
dict set cases map_stable.dat [answers [list \
        slope_steep 2 slope_cliff -2 slope_follower 0.4 x_flat_v 0.30 x_vertex_v 0.475 \
        x_fixed_v 0.60 fixed_margin_mv -125 m_v 0.55 big_m_v 0.58 range_margin_mv -12 \
        short_period 1 orbit_current_ua 2.2 {*}$linearPoints]]

# x* 20 mV above the flat top's end: T 0.62 to 0.55, cliff -2.5 to (0.75, 0.12):
# x* = 1.995 / 3.5 = 0.57, M = 0.62, g(M) = 0.445, terms -430, 175, -125 mV, lock 0.62 and 0.445
dict set cases map_near_flat.dat [answers [list \
        slope_steep 2.5 slope_cliff -2.5 slope_follower 0.5 x_flat_v 0.55 x_vertex_v 0.75 \
        x_fixed_v 0.57 fixed_margin_mv 20 m_v 0.12 big_m_v 0.62 range_margin_mv -430 \
        short_period 2 orbit_current_ua 2.065 {*}$linearPoints]]

# each range term least in turn; terms m - b1, M - g(M), g(M) - x* in mV.
# In 123, 213 and 231 m lies above b1, and at most 3 follower steps at 0.8 or 4 at 0.9 run
# before a cliff step at -5, so every cycle expands and short_period is 0.
# T 0.75, b1 0.10, cliff -5 to (0.226, 0.12), follower 0.8: x* 0.208333, terms 20, 190.8, 250.867
dict set cases map_order_123.dat [answers {
        slope_steep 5 slope_follower 0.8 x_flat_v 0.10 x_vertex_v 0.226
        x_fixed_v 0.208333 fixed_margin_mv 17.667 m_v 0.12 big_m_v 0.65
        range_margin_mv 20 short_period 0}]

# T 0.85, b1 0.20, cliff -2.5 to (0.50, 0.10), follower 0.7: x* 0.385714, terms -100, 505, -40.714;
# the lock 0.85, 0.345, 0.4875, 0.13125 has mean x 0.4534375
dict set cases map_order_132.dat [answers {
        slope_steep 2.5 slope_follower 0.7 x_flat_v 0.20 x_vertex_v 0.50
        x_fixed_v 0.385714 fixed_margin_mv 114.286 m_v 0.10 big_m_v 0.85
        range_margin_mv -100 short_period 4 orbit_current_ua 1.906875}]

# T 0.94, b1 0.10, cliff -5 to (0.248, 0.20), follower 0.9: x* 0.24, terms 100, 67.2, 132.8
dict set cases map_order_213.dat [answers {
        slope_steep 5 slope_follower 0.9 x_flat_v 0.10 x_vertex_v 0.248
        x_fixed_v 0.24 fixed_margin_mv 8 m_v 0.20 big_m_v 0.44
        range_margin_mv 67.2 short_period 0}]

# T 0.68, b1 0.10, cliff -5 to (0.20, 0.18), follower 0.9: x* 0.196667, terms 80, 28, 55.333
dict set cases map_order_231.dat [answers {
        slope_steep 5 slope_follower 0.9 x_flat_v 0.10 x_vertex_v 0.20
        x_fixed_v 0.196667 fixed_margin_mv 3.333 m_v 0.18 big_m_v 0.28
        range_margin_mv 28 short_period 0}]

# T 0.90, b1 0.45, cliff -2 to (0.83, 0.14), follower 0.5: x* 0.60, nearer b1, terms -310, 725, -425;
# the lock 0.90 and 0.175 has mean x 0.5375
dict set cases map_order_312.dat [answers {
        slope_steep 2 slope_follower 0.5 x_flat_v 0.45 x_vertex_v 0.83
        x_fixed_v 0.60 fixed_margin_mv 150 m_v 0.14 big_m_v 0.90
        range_margin_mv -425 short_period 2 orbit_current_ua 2.075}]

# T 0.90, b1 0.15, cliff -2 to (0.42, 0.36), follower 0.4: x* 0.40, terms 210, 96, -16;
# the 2-cycle 0.373333 and 0.453333 attracts (slope product -0.8)
dict set cases map_order_321.dat [answers {
        slope_steep 2 slope_follower 0.4 x_flat_v 0.15 x_vertex_v 0.42
        x_fixed_v 0.40 fixed_margin_mv 20 m_v 0.36 big_m_v 0.48
        range_margin_mv -16 short_period 2 orbit_current_ua 1.826667}]

# the chaotic curve swept to 0.96 V with +-0.5 mV on even and odd samples: the 33 points fall
# on even samples every 30 mV, and the fit hardly follows an alternating ripple
dict set cases map_ripple.dat {
    fit_rms_mv 0.5 0.005 x_flat_v 0.30 2e-6 x_vertex_v 0.49 2e-6 slope_cliff -3 0.01
    ivdda_ua_16 1.96 2e-4
}

foreach {name rows} $cases {
    test mapfit-answer-[file rootname $name] "known answers of $name" -body {
        misses [run_tool $mapfit [list [file join $caseDir $name]]] $rows
    } -result {}
}

test mapfit-output-names {every figure is printed once, in order} -body {
    lassign [run_tool $mapfit [list [file join $caseDir map_chaotic.dat]]] status output
    set names {}
    foreach {name value} [figure_list $output] {
        lappend names $name
    }
    set expected {slope_steep fixed_margin_mv range_margin_mv short_period fit_rms_mv
        orbit_current_ua x_flat_v x_vertex_v slope_flat slope_cliff slope_follower
        x_fixed_v m_v big_m_v}
    for {set k 0} {$k <= 32} {incr k} {
        lappend expected [format ivdda_ua_%02d $k]
    }
    expr {$names eq $expected ? "ok" : $names}
} -result ok

# file lookup
test mapfit-signoff-default {no FILE reads mapdc.dat in SIGNOFF_DIR} -body {
    set folder [file join $scratchDir signoff]
    file mkdir $folder
    file copy -force [file join $caseDir map_period2.dat] [file join $folder mapdc.dat]
    misses [run_tool $mapfit {} [list SIGNOFF_DIR $folder]] {slope_steep 2.5 1e-3}
} -result {}

test mapfit-signoff-relative {a relative FILE missing here is read from SIGNOFF_DIR} -body {
    misses [run_tool $mapfit {map_chaotic.dat} [list SIGNOFF_DIR $caseDir]] {slope_steep 3 1e-3}
} -result {}

test mapfit-no-directory {no FILE and no SIGNOFF_DIR} -body {
    refused [run_tool $mapfit {}] {SIGNOFF_DIR is not set}
} -result refused

test mapfit-usage {two files} -body {
    refused [run_tool $mapfit {a.dat b.dat}] {usage}
} -result refused

# bad input
set chaoticLines [split [string trimright [read_text [file join $caseDir map_chaotic.dat]] \n] \n]

proc bad_case {name lines} {
    return [write_text [file join $::scratchDir $name] "[join $lines \n]\n"]
}

test mapfit-missing {missing file} -body {
    refused [run_tool $mapfit [list [file join $scratchDir nothing.dat]]] {no such file}
} -result refused

test mapfit-missing-relative {missing relative file, also absent from SIGNOFF_DIR} -body {
    refused [run_tool $mapfit {nothing.dat} [list SIGNOFF_DIR $caseDir]] {no such file}
} -result refused

test mapfit-empty {empty file} -body {
    refused [run_tool $mapfit [list [write_text [file join $scratchDir empty.dat] ""]]] {no header}
} -result refused

test mapfit-header-only {header and no rows} -body {
    refused [run_tool $mapfit [list [bad_case header_only.dat [lrange $chaoticLines 0 0]]]] {0 rows}
} -result refused

test mapfit-no-header {rows without a header} -body {
    refused [run_tool $mapfit [list [bad_case no_header.dat [lrange $chaoticLines 1 end]]]] \
            {line 1: no header}
} -result refused

test mapfit-garbled-word {a word in a row} -body {
    refused [run_tool $mapfit [list [bad_case garbled.dat \
            [lreplace $chaoticLines 500 500 "0.499 abc 1.5e-06"]]]] {line 501: 'abc' is not a number}
} -result refused

test mapfit-short-row {a row of two numbers} -body {
    refused [run_tool $mapfit [list [bad_case two_columns.dat \
            [lreplace $chaoticLines 300 300 "0.299 0.92"]]]] {line 301: expected 3 numbers}
} -result refused

test mapfit-long-row {a row of four numbers} -body {
    refused [run_tool $mapfit [list [bad_case four_columns.dat \
            [lreplace $chaoticLines 300 300 "0.299 0.92 1.5e-06 0"]]]] {line 301: expected 3 numbers}
} -result refused

test mapfit-nan {nan in a row} -body {
    refused [run_tool $mapfit [list [bad_case nan.dat \
            [lreplace $chaoticLines 700 700 "0.699 nan 1.5e-06"]]]] {line 701: 'nan' is not a number}
} -result refused

test mapfit-truncated {a file cut inside a row} -body {
    set text "[join [lrange $chaoticLines 0 400] \n]\n0.40"
    refused [run_tool $mapfit [list [write_text [file join $scratchDir cut.dat] $text]]] \
            {line 402: expected 3 numbers}
} -result refused

# a 10 mV sweep of the chaotic curve to 0.99 V has 100 rows
proc coarse_rows {count} {
    set lines {"v-sweep g i(vdda)"}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$i / 100.0}]
        if {$x <= 0.30} {
            set g 0.92
        } elseif {$x <= 0.49} {
            set g [expr {0.92 - 3.0 * ($x - 0.30)}]
        } else {
            set g [expr {0.35 + 0.6 * ($x - 0.49)}]
        }
        lappend lines [format "%.10g %.10g 1.5e-06" $x $g]
    }
    return $lines
}

test mapfit-100-rows {100 rows are enough} -body {
    misses [run_tool $mapfit [list [bad_case rows100.dat [coarse_rows 100]]]] \
            {slope_steep 3 1e-3 x_flat_v 0.30 2e-6 x_vertex_v 0.49 2e-6}
} -result {}

test mapfit-99-rows {99 rows are too few} -body {
    refused [run_tool $mapfit [list [bad_case rows99.dat [coarse_rows 99]]]] {99 rows, at least 100}
} -result refused

test mapfit-not-increasing {two rows swapped} -body {
    set lines $chaoticLines
    set lines [lreplace $lines 600 601 [lindex $lines 601] [lindex $lines 600]]
    refused [run_tool $mapfit [list [bad_case swapped.dat $lines]]] {line 602: x does not increase}
} -result refused

test mapfit-repeated-x {a row repeated} -body {
    set lines [linsert $chaoticLines 200 [lindex $chaoticLines 200]]
    refused [run_tool $mapfit [list [bad_case repeated.dat $lines]]] {line 202: x does not increase}
} -result refused

test mapfit-no-fixed-point {g above x over the whole sweep} -body {
    refused [run_tool $mapfit [list [file join $caseDir map_above.dat]]] {no fixed point}
} -result refused

test mapfit-no-falling {a rising curve} -body {
    refused [run_tool $mapfit [list [file join $caseDir map_rising.dat]]] {no falling segment}
} -result refused

test mapfit-leaves-sweep {the chaotic curve swept only to 0.80 V, below its flat top} -body {
    refused [run_tool $mapfit [list [bad_case to080.dat [lrange $chaoticLines 0 801]]]] \
            {leaves the sweep}
} -result refused

# planted bugs: every patch must make at least one known answer miss
proc catches {patchName} {
    set copy [planted_copy mapfit.tcl $patchName]
    foreach {name rows} $::cases {
        if {[llength [misses [run_tool $copy [list [file join $::caseDir $name]]] $rows]] > 0} {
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
} -result 6

cleanupTests
