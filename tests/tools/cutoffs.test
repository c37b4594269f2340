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

# the figures of the RCT and APT at H = 0.8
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

# lag counts
# flips F[n] = b[n] xor b[n-1] of decisions 0 .. 64; the lag-2 count matches when two flips
# in a row are equal, so its run of 41 is a run of 42 equal flips among the 64
test cutoffs-lag-two {the lag-2 count at H = 0.5 against a run of equal flips} -body {
    set flip [expr {2.0 ** -0.5}]
    near [figure 0.5 lag_2_false_alarm_wake] [run_probability 64 $flip 42] 1e-9
} -result ok

test cutoffs-lag-two-stated {about 3.5e-6 a wake at lag 2 for H = 0.5} -body {
    misses [dict get $runs 0.5] {flip_probability 0.707107 0.000001 lag_2_false_alarm_wake 3.55e-6 0.01e-6}
} -result {}

# a run that starts online needs the flip before it to differ from the 42 equal ones
test cutoffs-lag-two-online {the lag-2 rate a decision online} -body {
    set flip [expr {2.0 ** -0.5}]
    set expected [expr {$flip ** 42 * (1.0 - $flip) + (1.0 - $flip) ** 42 * $flip}]
    near [figure 0.5 lag_2_false_alarm_online] $expected [expr {1e-5 * $expected}]
} -result ok

# P(the lag count reaches c over decisions 0 .. n - 1), by the last lag decisions and the
# count after each decision of a source whose flips have probability flip
proc lag_probability {n flip lag c} {
    set state [dict create 0,0 0.5 1,0 0.5]
    set hit 0.0
    for {set i 1} {$i < $n} {incr i} {
        set next {}
        dict for {key mass} $state {
            lassign [split $key ,] last count
            foreach change {0 1} chance [list [expr {1.0 - $flip}] $flip] {
                set bit [expr {($last & 1) ^ $change}]
                set history [expr {(($last << 1) | $bit) & ((1 << ($lag + 1)) - 1)}]
                if {$i >= $lag} {
                    set back [expr {($history >> $lag) & 1}]
                    set grown [expr {$bit == $back ? $count + 1 : 0}]
                } else {
                    set grown 0
                }
                if {$grown >= $c} {
                    set hit [expr {$hit + $mass * $chance}]
                    continue
                }
                set add [expr {$mass * $chance}]
                if {[dict exists $next $history,$grown]} {
                    set add [expr {$add + [dict get $next $history,$grown]}]
                }
                dict set next $history,$grown $add
            }
        }
        set state $next
    }
    return $hit
}

test cutoffs-lag-three {the lag-3 counts at H = 0.5 against a recursion over the decisions} -body {
    set flip [expr {2.0 ** -0.5}]
    set flips [lag_probability 65 $flip 3 41]
    set stays [lag_probability 65 [expr {1.0 - $flip}] 3 41]
    list [near [figure 0.5 lag_3_false_alarm_wake] $flips [expr {1e-5 * $flips}]] \
        [near [figure 0.5 lag_3_false_alarm_wake_sticky] $stays [expr {1e-5 * $stays}]]
} -result {ok ok}

# at H = 0.8 two runs of 26 fit in one start-up test, and the sum over starts is a bound
test cutoffs-lag-bound {at H = 0.8 the lag figures bound the recursion's from above} -body {
    set flip [expr {2.0 ** -0.8}]
    set exact [lag_probability 65 $flip 2 26]
    list [figure 0.8 lag_wake_exact] [figure 0.5 lag_wake_exact] \
        [expr {[figure 0.8 lag_2_false_alarm_wake] >= $exact}] \
        [expr {[figure 0.8 lag_2_false_alarm_wake] <= 1.2 * $exact}]
} -result {0 1 1 1}

# the reach: the first locked decision is s and those from s on repeat with the period, so
# the count fails on decision s + 40 + lag; decision 64 is taken as ready rises
test cutoffs-lag-reach {locks from which each test passes the start-up test} -body {
    misses [dict get $runs 0.5] {lag_1_lock_passes_from 24 0 lag_2_lock_passes_from 23 0
        lag_3_lock_passes_from 22 0 lag_8_lock_passes_from 17 0 lag_2_locked_bits_out 42 0
        lag_8_locked_bits_out 48 0 rct_lock_passes_from 25 0 rct_locked_bits_out 40 0}
} -result {}

# a count of b[n] = b[n - lag] run over a lock from decision start, decisions 0 .. 64
proc lock_fails_at {lag start} {
    set pattern [lrange {1 1 0 1 0 0 0 1} 0 [expr {$lag - 1}]]
    set bits {}
    for {set n 0} {$n < 65} {incr n} {
        if {$n >= $start} {
            lappend bits [lindex $pattern [expr {($n - $start) % $lag}]]
        } elseif {$n == $start - 1} {
            lappend bits [expr {1 - [lindex $pattern end]}]
        } else {
            lappend bits [expr {$n % 3 == 0}]
        }
    }
    set count 0
    for {set n $lag} {$n < 65} {incr n} {
        set count [expr {[lindex $bits $n] == [lindex $bits [expr {$n - $lag}]] ? $count + 1 : 0}]
        if {$count >= 41} {
            return $n
        }
    }
    return none
}

test cutoffs-lag-reach-count {a counted lock agrees with the stated reach} -body {
    set result {}
    foreach lag {3 8} {
        set from [figure 0.5 lag_${lag}_lock_passes_from]
        lappend result [lock_fails_at $lag [expr {$from - 1}]] [lock_fails_at $lag $from]
    }
    set result
} -result {64 none 64 none}

test cutoffs-lag-reach-high {at H = 0.8 the reach follows the cutoff of 26} -body {
    misses [dict get $runs 0.8] {lag_2_lock_passes_from 38 0 lag_2_locked_bits_out 27 0
        rct_lock_passes_from 40 0 rct_locked_bits_out 25 0}
} -result {}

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

test cutoffs-empty {an empty estimate} -body {
    refused [run_tool $cutoffs {{}}] {^cutoffs: '' is not an entropy estimate}
} -result refused

test cutoffs-trailing {an estimate with a unit after it} -body {
    refused [run_tool $cutoffs {0.5bit}] {^cutoffs: '0.5bit' is not an entropy estimate}
} -result refused

cleanupTests
