source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set cutoffs [file join $root tools cutoffs.tcl]

# the tool is slow enough that each estimate runs once
set runs {}
foreach estimate {0.8 0.5 0.23 0.95} {
    dict set runs $estimate [run_tool $cutoffs [list $estimate]]
}

proc figure {estimate name} {
    set figures [figure_list [lindex [dict get $::runs $estimate] 1]]
    if {![dict exists $figures $name]} {
        error "$name not printed for $estimate"
    }
    return [dict get $figures $name]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected +- $tolerance"
}

# P(X >= k) for X binomial(n, p), summed term by term
proc binomial_tail {n p k} {
    set tail 0.0
    for {set i $k} {$i <= $n} {incr i} {
        set choose 1.0
        for {set j 1} {$j <= $i} {incr j} {
            set choose [expr {$choose * ($n - $i + $j) / $j}]
        }
        set tail [expr {$tail + $choose * $p ** $i * (1.0 - $p) ** ($n - $i)}]
    }
    return $tail
}

# P(some run reaches length c in n bits), by the run length after each bit
proc run_probability {n p c} {
    set q [expr {1.0 - $p}]
    set state [dict create 1,1 $p 0,1 $q]
    set hit 0.0
    for {set i 1} {$i < $n} {incr i} {
        set next {}
        dict for {key mass} $state {
            lassign [split $key ,] value length
            foreach bit {0 1} chance [list $q $p] {
                set grown [expr {$bit == $value ? $length + 1 : 1}]
                if {$grown >= $c} {
                    set hit [expr {$hit + $mass * $chance}]
                } else {
                    set add [expr {$mass * $chance}]
                    if {[dict exists $next $bit,$grown]} {
                        set add [expr {$add + [dict get $next $bit,$grown]}]
                    }
                    dict set next $bit,$grown $add
                }
            }
        }
        set state $next
    }
    return $hit
}

test cutoffs-stated {H = 0.8 gives the stated cutoffs} -body {
    misses [dict get $runs 0.8] {entropy 0.8 0 rct_cutoff 26 0 apt_cutoff 55 0 critbinom 54 0 stuck_bits 26 0}
} -result {}

test cutoffs-floor {H = 0.5 gives RCT 41 and APT 61} -body {
    misses [dict get $runs 0.5] {entropy 0.5 0 rct_cutoff 41 0 apt_cutoff 61 0 critbinom 60 0 stuck_bits 41 0}
} -result {}

# the figures of the health test's stated design at H = 0.8
test cutoffs-stated-detection {p(1) = 0.9 fails a window with 0.85, false alarms 1.0e-5} -body {
    misses [dict get $runs 0.8] {biased_startup_fail 0.85 0.005 ideal_false_alarm 1.0e-5 0.05e-5}
} -result {}

test cutoffs-clamp-low {an estimate under 0.5 is used as 0.5 and printed as given} -body {
    misses [dict get $runs 0.23] {estimate 0.23 0 entropy 0.5 0 rct_cutoff 41 0 apt_cutoff 61 0}
} -result {}

test cutoffs-clamp-high {an estimate over 0.8 is used as 0.8} -body {
    misses [dict get $runs 0.95] {estimate 0.95 0 entropy 0.8 0 rct_cutoff 26 0 apt_cutoff 55 0}
} -result {}

# the first bit of the window is the value counted, and it counts itself
test cutoffs-apt-alone {the adaptive proportion alone against the binomial tail} -body {
    set expected [expr {0.9 * [binomial_tail 63 0.9 60] + 0.1 * [binomial_tail 63 0.1 60]}]
    near [figure 0.5 biased_apt_fail] $expected 1e-6
} -result ok

# the decision taken as ready rises is counted, so the run check sees 65 decisions
test cutoffs-rct-alone {the repetition count alone against a run-length recursion} -body {
    near [figure 0.5 biased_rct_fail] [run_probability 65 0.9 41] 1e-6
} -result ok

test cutoffs-combined {the start-up verdict lies between its largest test and their sum} -body {
    set all [figure 0.5 biased_startup_fail]
    set rct [figure 0.5 biased_rct_fail]
    set apt [figure 0.5 biased_apt_fail]
    expr {$all >= max($rct, $apt) && $all <= $rct + $apt}
} -result 1

# every online window fails the adaptive proportion alone with the same chance, whatever came
# before it, so the expected count can be no more than its inverse
test cutoffs-online {a biased source that passed start-up is caught within a few windows} -body {
    set windows [figure 0.5 biased_online_windows]
    expr {$windows > 1.0 && $windows <= 1.0 / [figure 0.5 biased_apt_fail]}
} -result 1

test cutoffs-missing {no estimate} -body {
    refused [run_tool $cutoffs {}] {^cutoffs: usage:}
} -result refused

test cutoffs-extra {two estimates} -body {
    refused [run_tool $cutoffs {0.5 0.6}] {^cutoffs: usage:}
} -result refused

test cutoffs-garbled {a word for an estimate} -body {
    refused [run_tool $cutoffs {half}] {^cutoffs: 'half' is not an entropy estimate}
} -result refused

test cutoffs-negative {a negative estimate} -body {
    refused [run_tool $cutoffs {-0.1}] {^cutoffs: '-0.1' is not an entropy estimate}
} -result refused

test cutoffs-over-one {an estimate over one bit per bit} -body {
    refused [run_tool $cutoffs {1.5}] {^cutoffs: '1.5' is not an entropy estimate}
} -result refused

cleanupTests
