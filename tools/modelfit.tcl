# fitting and reading procedures of the map model's bench; the caller defines fail

# knots of a piecewise-linear curve through the samples, split where the chord between two
# knots misses a sample by more than the tolerance; returns the sample indices
proc curve_knots {xs ys tolerance maxKnots} {
    set count [llength $xs]
    if {$count < 2 || [llength $ys] != $count} {
        fail "curve_knots: [llength $xs] x and [llength $ys] y samples"
    }
    set knots [list 0 [expr {$count - 1}]]
    set open [list [list 0 [expr {$count - 1}]]]
    while {[llength $open]} {
        set open [lassign $open segment]
        lassign $segment first last
        set x0 [lindex $xs $first]
        set y0 [lindex $ys $first]
        set slope [expr {([lindex $ys $last] - $y0) / ([lindex $xs $last] - $x0)}]
        set worst 0.0
        set at -1
        for {set i [expr {$first + 1}]} {$i < $last} {incr i} {
            set miss [expr {abs([lindex $ys $i] - $y0 - $slope * ([lindex $xs $i] - $x0))}]
            if {$miss > $worst} {
                set worst $miss
                set at $i
            }
        }
        if {$worst > $tolerance} {
            lappend knots $at
            if {[llength $knots] > $maxKnots} {
                fail "curve_knots: more than $maxKnots knots for a tolerance of $tolerance"
            }
            lappend open [list $first $at] [list $at $last]
        }
    }
    return [lsort -integer $knots]
}

# least squares: each row of the design matrix against its target, by the normal equations
# and Gaussian elimination with partial pivoting
proc least_squares {rows targets} {
    set columns [llength [lindex $rows 0]]
    if {[llength $rows] < $columns || [llength $targets] != [llength $rows]} {
        fail "least_squares: [llength $rows] rows and [llength $targets] targets for $columns unknowns"
    }
    set matrix {}
    for {set i 0} {$i < $columns} {incr i} {
        set line {}
        for {set j 0} {$j <= $columns} {incr j} {
            set sum 0.0
            foreach row $rows target $targets {
                set right [expr {$j < $columns ? [lindex $row $j] : $target}]
                set sum [expr {$sum + [lindex $row $i] * $right}]
            }
            lappend line $sum
        }
        lappend matrix $line
    }
    for {set i 0} {$i < $columns} {incr i} {
        set pivot $i
        for {set k [expr {$i + 1}]} {$k < $columns} {incr k} {
            if {abs([lindex $matrix $k $i]) > abs([lindex $matrix $pivot $i])} {
                set pivot $k
            }
        }
        if {abs([lindex $matrix $pivot $i]) < 1e-12} {
            fail "least_squares: the fit is singular in unknown $i"
        }
        set line [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $i]
        lset matrix $i $line
        for {set k 0} {$k < $columns} {incr k} {
            if {$k == $i} {
                continue
            }
            set factor [expr {[lindex $matrix $k $i] / [lindex $line $i]}]
            for {set j $i} {$j <= $columns} {incr j} {
                lset matrix $k $j [expr {[lindex $matrix $k $j] - $factor * [lindex $line $j]}]
            }
        }
    }
    set solution {}
    for {set i 0} {$i < $columns} {incr i} {
        lappend solution [expr {[lindex $matrix $i $columns] / [lindex $matrix $i $i]}]
    }
    return $solution
}

# decisions written 64 a line as 0 and 1; returns their bit counts
proc read_bits {path expected} {
    if {[catch {open $path r} channel]} {
        fail "$path: $channel"
    }
    set text [read $channel]
    close $channel
    set bits {}
    set lineNumber 0
    foreach line [split [string trimright $text \n] \n] {
        incr lineNumber
        if {![regexp {^[01]+$} $line]} {
            fail "$path: line $lineNumber: not a line of bits"
        }
        lappend bits {*}[split $line ""]
    }
    if {[llength $bits] != $expected} {
        fail "$path: [llength $bits] bits, $expected expected"
    }
    return [bit_counts $bits]
}
