source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set bitstats [file join $root tools bitstats.tcl]

# the 128 bits of the 16-bit LFSR with taps 16 14 13 11 from seed 0x1234, low bit out:
# 61 ones and no period of 8 or less
set lfsrFirst 0010110001001000011101100010010011011011000010100000111000110011

proc stats {ones cycles first} {
    return [list ones_fraction [expr {$ones / 128.0}] 0 short_cycles $cycles 0 \
            bits_taken 128 0 first_bits $first 0]
}

# compare every block of four lines, one a file, with the expected blocks in order
proc block_misses {result blocks} {
    lassign $result status output errors
    if {$status != 0} {
        return [list "exit $status: [string trim $errors]"]
    }
    set lines [split [string trimright $output \n] \n]
    if {[llength $lines] != 4 * [llength $blocks]} {
        return [list "[llength $lines] lines printed, [expr {4 * [llength $blocks]}] expected"]
    }
    set misses {}
    set index 0
    foreach expected $blocks {
        foreach {name value tolerance} $expected {
            set line [lindex $lines $index]
            incr index
            if {$name eq "first_bits"} {
                if {$line ne "first_bits $value"} {
                    lappend misses "'$line', expected 'first_bits $value'"
                }
            } elseif {![regexp "^$name = (\\S+)\$" $line -> printed]
                    || ![string is double -strict $printed] || abs($printed - $value) > $tolerance} {
                lappend misses "'$line', expected $name = $value"
            }
        }
    }
    return $misses
}

set alternating [string repeat 10 32]
set cases [dict create \
    bits_alternating.dat [stats 64 4 $alternating] \
    bits_ones.dat [stats 128 8 [string repeat 1 64]] \
    bits_period3.dat [stats 86 2 [string range [string repeat 110 22] 0 63]] \
    bits_lfsr.dat [stats 61 0 $lfsrFirst] \
    bits_edges.dat [stats 61 0 $lfsrFirst] \
    bits_ready_late.dat [stats 61 0 $lfsrFirst]]

# 1010 at 1.62 V: p = 2, 4, 6 and 8 repeat
test bitstats-alternating {alternating bits, clk and bit at 1.62 V} -body {
    block_misses [run_tool $bitstats [list [file join $caseDir bits_alternating.dat]]] \
            [list [dict get $cases bits_alternating.dat]]
} -result {}

test bitstats-ones {all ones: every period repeats} -body {
    block_misses [run_tool $bitstats [list [file join $caseDir bits_ones.dat]]] \
            [list [dict get $cases bits_ones.dat]]
} -result {}

# 110 repeated: 42 periods and 11 make 86 ones, and p = 3 and 6 repeat
test bitstats-period3 {period-3 pattern} -body {
    block_misses [run_tool $bitstats [list [file join $caseDir bits_period3.dat]]] \
            [list [dict get $cases bits_period3.dat]]
} -result {}

test bitstats-lfsr {LFSR bits, clk and bit at 1.98 V} -body {
    block_misses [run_tool $bitstats [list [file join $caseDir bits_lfsr.dat]]] \
            [list [dict get $cases bits_lfsr.dat]]
} -result {}

# bit holds the LFSR bit at each rising edge and its inverse at each falling edge,
# so bits taken on the wrong edge read 67 ones and the inverse pattern
test bitstats-rising-edges {bits are taken at rising edges, not falling} -body {
    block_misses [run_tool $bitstats [list [file join $caseDir bits_edges.dat]]] \
            [list [dict get $cases bits_edges.dat]]
} -result {}

# ready rises 3 ns after rising edge 40, so that edge is low; the 40 bits before it are ones
test bitstats-ready-late {ready rising mid-file, just after an edge} -body {
    block_misses [run_tool $bitstats [list [file join $caseDir bits_ready_late.dat]]] \
            [list [dict get $cases bits_ready_late.dat]]
} -result {}

test bitstats-two-files {one block a file, in the order given} -body {
    block_misses [run_tool $bitstats [list [file join $caseDir bits_ones.dat] \
            [file join $caseDir bits_lfsr.dat]]] \
            [list [dict get $cases bits_ones.dat] [dict get $cases bits_lfsr.dat]]
} -result {}

test bitstats-signoff-relative {relative names missing here are read from SIGNOFF_DIR} -body {
    block_misses [run_tool $bitstats {bits_period3.dat bits_ones.dat} [list SIGNOFF_DIR $caseDir]] \
            [list [dict get $cases bits_period3.dat] [dict get $cases bits_ones.dat]]
} -result {}

# bad input
test bitstats-too-few {ready high at 103 rising edges} -body {
    refused [run_tool $bitstats [list [file join $caseDir bits_short.dat]]] \
            {103 rising edges of clk with ready high, 128 needed}
} -result refused

test bitstats-no-ready {ready never high} -body {
    refused [run_tool $bitstats [list [file join $caseDir bits_no_ready.dat]]] {ready is never high}
} -result refused

test bitstats-bad-second-file {a good file and then a missing one print nothing} -body {
    refused [run_tool $bitstats [list [file join $caseDir bits_ones.dat] \
            [file join $scratchDir nothing.dat]]] {no such file}
} -result refused

test bitstats-missing {missing file} -body {
    refused [run_tool $bitstats [list [file join $scratchDir nothing.dat]]] {no such file}
} -result refused

test bitstats-missing-relative {missing relative file, also absent from SIGNOFF_DIR} -body {
    refused [run_tool $bitstats {nothing.dat} [list SIGNOFF_DIR $caseDir]] {no such file}
} -result refused

test bitstats-usage {no file} -body {
    refused [run_tool $bitstats {}] {usage}
} -result refused

test bitstats-empty {empty file} -body {
    refused [run_tool $bitstats [list [write_text [file join $scratchDir empty.dat] ""]]] {no header}
} -result refused

set lfsrLines [split [string trimright [read_text [file join $caseDir bits_lfsr.dat]] \n] \n]

proc bad_case {name lines} {
    return [write_text [file join $::scratchDir $name] "[join $lines \n]\n"]
}

test bitstats-no-header {rows without a header} -body {
    refused [run_tool $bitstats [list [bad_case no_header.dat [lrange $lfsrLines 1 end]]]] \
            {line 1: no header}
} -result refused

test bitstats-short-row {a row of three numbers} -body {
    set row [lindex $lfsrLines 300]
    refused [run_tool $bitstats [list [bad_case three.dat \
            [lreplace $lfsrLines 300 300 [lrange $row 0 2]]]]] {line 301: expected 4 numbers}
} -result refused

test bitstats-garbled-word {a word in a row} -body {
    set row [lindex $lfsrLines 300]
    refused [run_tool $bitstats [list [bad_case word.dat \
            [lreplace $lfsrLines 300 300 [lreplace $row 3 3 x1.8]]]]] {line 301: 'x1.8' is not a number}
} -result refused

test bitstats-time-backwards {two rows swapped} -body {
    set lines [lreplace $lfsrLines 400 401 [lindex $lfsrLines 401] [lindex $lfsrLines 400]]
    refused [run_tool $bitstats [list [bad_case backwards.dat $lines]]] {line 402: time runs backwards}
} -result refused

# planted bugs: every patch must make at least one known answer miss
proc catches {patchName} {
    set copy [planted_copy bitstats.tcl $patchName]
    foreach {name expected} $::cases {
        if {[llength [block_misses [run_tool $copy [list [file join $::caseDir $name]]] \
                [list $expected]]] > 0} {
            return "caught by $name"
        }
    }
    return missed
}

foreach patch [lsort [glob -nocomplain -directory $plantedDir -tails bitstats_*.patch]] {
    test planted-[file rootname $patch] "the known answers catch $patch" -body {
        catches $patch
    } -match glob -result {caught by *}
}

test planted-bitstats-present {the planted bugs of bitstats are there} -body {
    llength [glob -nocomplain -directory $plantedDir bitstats_*.patch]
} -result 3

cleanupTests
