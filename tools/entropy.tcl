# min-entropy estimates of binary sequences after the Recommendation for the Entropy Sources
# Used for Random Bit Generation, taken on counts so that a long orbit needs no list of bits

proc log2 {value} {
    return [expr {log($value) / log(2.0)}]
}

# length, ones, adjacent pairs of ones, first and last bit
proc bit_counts {bits} {
    set ones 0
    set pairs 0
    set previous 0
    foreach bit $bits {
        if {$bit ne "0" && $bit ne "1"} {
            error "bit_counts: '$bit' is not a bit"
        }
        incr ones $bit
        incr pairs [expr {$previous & $bit}]
        set previous $bit
    }
    return [list [llength $bits] $ones $pairs [lindex $bits 0] [lindex $bits end]]
}

# most common value, section 6.3.1
proc mcv_entropy {counts} {
    lassign $counts length ones
    set p [expr {double(max($ones, $length - $ones)) / $length}]
    set upper [expr {min(1.0, $p + 2.576 * sqrt($p * (1.0 - $p) / ($length - 1)))}]
    return [expr {abs([log2 $upper])}]
}

# Markov estimate, section 6.3.3, binary case
proc markov_entropy {counts} {
    lassign $counts length ones pairs first last

    # transitions from each of the first length - 1 bits
    set from1 [expr {$ones - $last}]
    set from0 [expr {$length - 1 - $from1}]
    set c11 $pairs
    set c10 [expr {$from1 - $pairs}]
    set c01 [expr {$ones - $first - $pairs}]
    set c00 [expr {$from0 - $c01}]

    set p1 [expr {double($ones) / $length}]
    set p0 [expr {1.0 - $p1}]
    set p00 0.0; set p01 0.0; set p10 0.0; set p11 0.0
    if {$from0 > 0} {
        set p00 [expr {double($c00) / $from0}]
        set p01 [expr {double($c01) / $from0}]
    }
    if {$from1 > 0} {
        set p10 [expr {double($c10) / $from1}]
        set p11 [expr {double($c11) / $from1}]
    }

    # the six candidate sequences of 128 bits, as {probability power ...}
    set candidates [list \
            [list $p0 1 $p00 127] [list $p0 1 $p01 64 $p10 63] [list $p0 1 $p01 1 $p11 126] \
            [list $p1 1 $p10 1 $p00 126] [list $p1 1 $p10 64 $p01 63] [list $p1 1 $p11 127]]
    set least 128.0
    foreach candidate $candidates {
        set bits 0.0
        foreach {probability power} $candidate {
            if {$probability <= 0.0} {
                set bits Inf
                break
            }
            set bits [expr {$bits - $power * [log2 $probability]}]
        }
        set least [expr {min($least, $bits)}]
    }
    return [expr {min(abs($least) / 128.0, 1.0)}]
}

# signed lag-1 autocorrelation; empty for a constant sequence
proc lag1_correlation {counts} {
    lassign $counts length ones pairs first last
    set mean [expr {double($ones) / $length}]
    set variance [expr {$ones * (1.0 - $mean)}]
    if {$variance <= 0.0} {
        return ""
    }
    set covariance [expr {$pairs - $mean * (2 * $ones - $first - $last)
            + ($length - 1) * $mean * $mean}]
    return [expr {$covariance / $variance}]
}
