source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tools entropy.tcl]
source [file join $root tools table.tcl]
source [file join $root tools modelfit.tcl]

proc fail {message} {
    error $message
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected +- $tolerance"
}

proc write_bits {path bits} {
    set text ""
    for {set n 0} {$n < [llength $bits]} {incr n 64} {
        append text [join [lrange $bits $n [expr {$n + 63}]] ""] \n
    }
    return [write_text $path $text]
}

# x^17 + x^14 + 1, a maximal-length register: one period has 65536 ones and 65535 zeros,
# and every pair of adjacent bits but 00 occurs 32768 times
proc lfsr_bits {} {
    set state 1
    set bits {}
    for {set n 0} {$n < 131071} {incr n} {
        set bit [expr {(($state >> 16) ^ ($state >> 13)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x1ffff}]
        lappend bits $bit
    }
    return $bits
}

# a curve of three straight pieces sampled every 1 mV: flat to 0.3, falling to 0.5, rising
set sampleXs {}
set sampleYs {}
for {set i 0} {$i <= 1000} {incr i} {
    set x [expr {$i / 1000.0}]
    lappend sampleXs $x
    lappend sampleYs [expr {$x <= 0.3 ? 0.5 : $x <= 0.5 ? 0.5 - 2.0 * ($x - 0.3) : 0.1 + 0.75 * ($x - 0.5)}]
}

test model-knots-segments {a three-piece curve needs its two corners and its ends} -body {
    curve_knots $sampleXs $sampleYs 1e-4 64
} -result {0 300 500 1000}

test model-knots-tolerance {a parabola within 1 mV between its knots} -body {
    set ys [lmap x $sampleXs {expr {$x * $x}}]
    set knots [curve_knots $sampleXs $ys 1e-3 64]
    set worst 0.0
    foreach first [lrange $knots 0 end-1] last [lrange $knots 1 end] {
        set slope [expr {([lindex $ys $last] - [lindex $ys $first]) / ([lindex $sampleXs $last] - [lindex $sampleXs $first])}]
        for {set i $first} {$i <= $last} {incr i} {
            set miss [expr {abs([lindex $ys $i] - [lindex $ys $first] - $slope * ([lindex $sampleXs $i] - [lindex $sampleXs $first]))}]
            set worst [expr {max($worst, $miss)}]
        }
    }
    list [expr {$worst <= 1e-3}] [expr {[llength $knots] < 20}]
} -result {1 1}

test model-knots-limit {a curve that needs more knots than allowed} -body {
    curve_knots $sampleXs [lmap x $sampleXs {expr {sin(60.0 * $x)}}] 1e-4 8
} -returnCodes error -match glob -result {*more than 8 knots*}

# x' = 1.9 y + 0.15 x + 0.1 + 0.3 (y - 0.3)^2 - 0.05 (e - l), on points that are not collinear
test model-least-squares {a known stack is recovered} -body {
    set rows {}
    set targets {}
    for {set n 0} {$n < 19} {incr n} {
        set y [expr {0.1 + 0.025 * $n}]
        set x [expr {0.2 + 0.37 * (($n * 7) % 19) / 19.0}]
        set e [expr {0.3 + 0.2 * sin($n)}]
        set l [expr {0.05 * $n}]
        lappend rows [list $y $x 1.0 [expr {($y - 0.3) ** 2}] [expr {$e - $l}]]
        lappend targets [expr {1.9 * $y + 0.15 * $x + 0.1 + 0.3 * ($y - 0.3) ** 2 - 0.05 * ($e - $l)}]
    }
    lmap value [least_squares $rows $targets] expected {1.9 0.15 0.1 0.3 -0.05} {
        near $value $expected 1e-9
    }
} -result {ok ok ok ok ok}

test model-least-squares-singular {two equal columns cannot be told apart} -body {
    least_squares {{1 1} {2 2} {3 3}} {1 2 3}
} -returnCodes error -match glob -result {*singular*}

test model-interpolate-held {held beyond the ends, linear between} -body {
    list [interpolate_on {0 1 2} {5 7 3} -1] [interpolate_on {0 1 2} {5 7 3} 1.5] \
        [interpolate_on {0 1 2} {5 7 3} 3]
} -result {5 5.0 3}

# one period of the register: p = 65536 / 131071, pu = p + 2.576 sqrt(p (1 - p) / 131070)
test model-bits-fair {a fair source reads near one bit} -body {
    set counts [read_bits [write_bits [file join $scratchDir fair.txt] [lfsr_bits]] 131071]
    list [near [mcv_entropy $counts] 0.989762 1e-5] [near [markov_entropy $counts] 1.0 0.02] \
        [near [lag1_correlation $counts] 0.0 1e-3]
} -result {ok ok ok}

test model-bits-alternating {alternating bits are fully predicted, lag-1 at -1} -body {
    set bits {}
    for {set n 0} {$n < 6400} {incr n} {
        lappend bits [expr {$n % 2}]
    }
    set counts [read_bits [write_bits [file join $scratchDir alternating.txt] $bits] 6400]
    list [near [markov_entropy $counts] [expr {1 / 128.0}] 1e-12] \
        [near [lag1_correlation $counts] -1.0 1e-3]
} -result {ok ok}

# 700 ones in 1000: pu = 0.7 + 2.576 sqrt(0.21 / 999) = 0.737348
test model-bits-biased {a stated bias gives its MCV estimate} -body {
    set bits {}
    for {set n 0} {$n < 1000} {incr n} {
        lappend bits [expr {$n * 7 % 10 < 7}]
    }
    near [mcv_entropy [read_bits [write_bits [file join $scratchDir biased.txt] $bits] 1000]] \
        0.439582 1e-6
} -result ok

test model-bits-missing {no bits file} -body {
    read_bits [file join $scratchDir none.txt] 64
} -returnCodes error -match glob -result {*none.txt*}

test model-bits-garbled {a line that is not bits} -body {
    read_bits [write_text [file join $scratchDir garbled.txt] "0101\n01x1\n"] 8
} -returnCodes error -match glob -result {*line 2: not a line of bits}

test model-bits-short {fewer bits than the run made} -body {
    read_bits [write_text [file join $scratchDir short.txt] "0101\n"] 8
} -returnCodes error -match glob -result {*4 bits, 8 expected}

# the model itself: a tent of slopes +-2 (x' = 2 g(x), g rising to 0.5 at x = 0.5), sliced at
# y = 0.25, gives fair bits; slopes of +-0.5 settle on a fixed point and give one value
proc run_model {name knots} {
    set params [file join $::scratchDir $name.par]
    set text "gain 2\nshare 0\nlift 0\ncurvature 0\ny_mid 0\ncoupling 0\nresidual 0\npedestal 0\n"
    append text "vstart 0.2\nvref 0.25\nnoise_sigma 1e-4\nslicer_offset 0\n"
    foreach {x y} $knots {
        append text "knot_x $x\nknot_y $y\n"
    }
    write_text $params $text
    set points [write_text [file join $::scratchDir $name.points] "0.25 0.2\n"]
    set binary [file join $::scratchDir alfin_map_run.vvp]
    exec iverilog -g2012 -o $binary [file join $::root model alfin_map.sv] \
        [file join $::root model alfin_map_run.sv]
    exec vvp -n $binary +map_params=$params +points=$points \
        +curve=[file join $::scratchDir $name.curve] +bits=[file join $::scratchDir $name.bits] \
        +iterations=20000
    return [read_bits [file join $::scratchDir $name.bits] 20000]
}

test model-tent {slopes of +-2 give near one bit} -body {
    set counts [run_model tent {0 0 0.5 0.5 1 0}]
    list [expr {[mcv_entropy $counts] > 0.95}] [expr {[markov_entropy $counts] > 0.9}]
} -result {1 1}

test model-contracting {slopes of +-0.5 give no entropy} -body {
    set counts [run_model flat {0 0.15 0.5 0.275 1 0.15}]
    list [near [mcv_entropy $counts] 0.0 1e-3] [near [markov_entropy $counts] 0.0 1e-3]
} -result {ok ok}

test model-one-step {the model's one step at x = 0.25 from level 0.2 is 2 g(0.25)} -body {
    run_model step {0 0 0.5 0.5 1 0}
    set text [read_text [file join $scratchDir step.curve]]
    near [lindex [split [string trim $text] \n] 1 1] 0.5 1e-9
} -result ok

test model-no-params {the model stops without its coefficients} -body {
    set binary [file join $scratchDir alfin_map_run.vvp]
    exec iverilog -g2012 -o $binary [file join $root model alfin_map.sv] \
        [file join $root model alfin_map_run.sv]
    catch {exec vvp -n $binary +map_params=[file join $scratchDir none.par]} output
    string match "*alfin_map: error:*cannot open*" $output
} -result 1

test model-bad-name {an unknown coefficient stops the model} -body {
    set params [write_text [file join $scratchDir bad.par] "gain 2\nslope 3\n"]
    catch {exec vvp -n [file join $scratchDir alfin_map_run.vvp] +map_params=$params} output
    string match "*unknown name*slope*" $output
} -result 1

cleanupTests
