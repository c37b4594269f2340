source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set trimtable [file join $root tools trimtable.tcl]
set sweep [file join $root tests cases tools trim_sweep.log]

# code 0 at 0 C meets every row; code 1 has a negative range margin, and at 70 C code 0
# has a slope under 1.5 and code 1 a cycle of period 8
test trimtable-known {codes that meet every map row, worst margin per point} -body {
    lassign [run_tool $trimtable [list $sweep]] status output errors
    list $status [lrange [split [string trim $output] \n] 2 end]
} -result {0 {{| tt | 0 C | 0.55 V | 0 | -2.5 |} {| tt | 70 C | 0.55 V | none | 3.0 |}}}

test trimtable-garbled {a line without the range margin fails} -body {
    set path [file join $scratchDir garbled.log]
    set channel [open $path w]
    puts $channel "mapdc tt temp=0 trim_code=0.0 vdd=0.55: slope_steep=3.2, fixed_margin_mv=40.1, short_period=0"
    close $channel
    lindex [run_tool $trimtable [list $path]] 0
} -result 1

test trimtable-empty {a log with no mapdc line fails} -body {
    set path [file join $scratchDir empty.log]
    close [open $path w]
    lindex [run_tool $trimtable [list $path]] 0
} -result 1

test trimtable-missing {a missing log fails} -body {
    lindex [run_tool $trimtable [list [file join $scratchDir no_such.log]]] 0
} -result 1

cleanupTests
