source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tools entropy.tcl]

proc repeat_bits {pattern count} {
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        lappend bits {*}$pattern
    }
    return $bits
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected +- $tolerance"
}

# 700 ones in 1000, spread evenly: p = 0.7, pu = 0.7 + 2.576 sqrt(0.21 / 999) = 0.737348
set biased {}
for {set n 0} {$n < 1000} {incr n} {
    lappend biased [expr {$n * 7 % 10 < 7}]
}

test entropy-counts {length, ones, pairs of ones, first and last bit} -body {
    bit_counts {1 1 0 1 1 1 0}
} -result {7 5 3 1 0}

test entropy-not-a-bit {a value other than 0 or 1} -body {
    bit_counts {1 0 2}
} -returnCodes error -match glob -result {*'2' is not a bit}

test entropy-mcv-biased {MCV of a sequence with 70 percent ones} -body {
    near [mcv_entropy [bit_counts $biased]] 0.439582 1e-6
} -result ok

test entropy-mcv-zeros {MCV counts zeros as the common value too} -body {
    set inverse [lmap bit $biased {expr {1 - $bit}}]
    near [mcv_entropy [bit_counts $inverse]] 0.439582 1e-6
} -result ok

test entropy-mcv-constant {a constant sequence has no entropy} -body {
    mcv_entropy [bit_counts [repeat_bits 1 500]]
} -result 0.0

# alternating: P01 = P10 = 1, so 0101... has probability 1/2 and H = 1/128
test entropy-markov-alternating {alternating bits are fully predicted} -body {
    near [markov_entropy [bit_counts [repeat_bits {1 0} 5000]]] [expr {1 / 128.0}] 1e-12
} -result ok

# runs of three: P11 = 2/3, and 11...1 at (1/2)(2/3)^127 is the likeliest, H = 0.587728
test entropy-markov-runs {runs of three ones and three zeros} -body {
    near [markov_entropy [bit_counts [repeat_bits {1 1 1 0 0 0} 1000]]] 0.587728 1e-6
} -result ok

test entropy-markov-balanced-mcv {the same bits are balanced for MCV, 0.952798} -body {
    near [mcv_entropy [bit_counts [repeat_bits {1 1 1 0 0 0} 1000]]] 0.952798 1e-6
} -result ok

test entropy-markov-constant {a constant sequence has no entropy} -body {
    markov_entropy [bit_counts [repeat_bits 0 500]]
} -result 0.0

test entropy-markov-one-zero {one zero at the end leaves no transition from 0} -body {
    near [markov_entropy [bit_counts [concat [repeat_bits 1 999] 0]]] 0.0 0.01
} -result ok

test entropy-lag1-alternating {alternating bits: lag-1 correlation near -1} -body {
    near [lag1_correlation [bit_counts [repeat_bits {1 0} 5000]]] -1.0 1e-3
} -result ok

test entropy-lag1-runs {runs of three: lag-1 correlation 1/3} -body {
    near [lag1_correlation [bit_counts [repeat_bits {1 1 1 0 0 0} 1000]]] [expr {1 / 3.0}] 1e-3
} -result ok

test entropy-lag1-constant {a constant sequence has no correlation} -body {
    lag1_correlation [bit_counts [repeat_bits 1 100]]
} -result {}

cleanupTests
