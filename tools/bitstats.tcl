#!/usr/bin/env tclsh

set bitsNeeded 128

proc fail {message} {
    puts stderr "bitstats: $message"
    exit 1
}

proc locate {name} {
    if {[file isfile $name]} {
        return $name
    }
    if {[file pathtype $name] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
        set other [file join $::env(SIGNOFF_DIR) $name]
        if {[file isfile $other]} {
            return $other
        }
        fail "$name: no such file here or in $::env(SIGNOFF_DIR)"
    }
    fail "$name: no such file"
}

source [file join [file dirname [file normalize [info script]]] table.tcl]

# bits at the rising clk edges with ready high, levels taken at the crossing
proc take_bits {path} {
    global bitsNeeded
    set rows [read_table $path 4]
    if {[llength $rows] < 2} {
        fail "$path: [llength $rows] rows, no clock"
    }

    set top [lindex $rows 0 1]
    set previous [lindex $rows 0 0]
    foreach row $rows line $::rowLines {
        lassign $row time clk
        if {$time < $previous} {
            fail "$path: line $line: time runs backwards ($previous, $time)"
        }
        set previous $time
        set top [expr {max($top, $clk)}]
    }
    if {$top <= 0} {
        fail "$path: clk never rises above 0 V"
    }
    set threshold [expr {0.5 * $top}]

    set bits {}
    set edges 0
    set last [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        lassign $last - clk0 ready0 bit0
        lassign $row - clk1 ready1 bit1
        set last $row
        if {!($clk0 < $threshold && $clk1 >= $threshold)} {
            continue
        }
        incr edges
        set fraction [expr {($threshold - $clk0) / ($clk1 - $clk0)}]
        set ready [expr {$ready0 + ($ready1 - $ready0) * $fraction}]
        if {$ready < $threshold} {
            continue
        }
        set bit [expr {$bit0 + ($bit1 - $bit0) * $fraction}]
        lappend bits [expr {$bit >= $threshold ? 1 : 0}]
        if {[llength $bits] == $bitsNeeded} {
            return $bits
        }
    }
    if {[llength $bits] == 0} {
        fail "$path: ready is never high at a rising edge of clk ($edges edges)"
    }
    fail "$path: [llength $bits] rising edges of clk with ready high, $bitsNeeded needed"
}

# periods p of 1 to 8 that repeat over every bit
proc short_cycles {bits} {
    set count 0
    set length [llength $bits]
    for {set period 1} {$period <= 8} {incr period} {
        set repeats 1
        for {set n 0} {$n + $period < $length} {incr n} {
            if {[lindex $bits $n] != [lindex $bits $n+$period]} {
                set repeats 0
                break
            }
        }
        incr count $repeats
    }
    return $count
}

if {[llength $argv] == 0} {
    fail "usage: tclsh tools/bitstats.tcl FILE ?FILE ...?"
}

# every file is read before anything is printed
set report {}
foreach name $argv {
    set bits [take_bits [locate $name]]
    set ones [tcl::mathop::+ {*}$bits]
    append report [format "ones_fraction = %.7g\n" [expr {double($ones) / $bitsNeeded}]]
    append report "short_cycles = [short_cycles $bits]\n"
    append report "bits_taken = [llength $bits]\n"
    append report "first_bits [join [lrange $bits 0 63] {}]\n"
}
puts -nonewline $report
