source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set trimtable [file join $root tools trimtable.tcl]
set sweep [file join $root tests cases tools trim_sweep.csv]

# code 0 at 0 C meets every row; code 1 has a negative range margin. At 70 C code 0 has a
# slope under 1.5 and code 1 a cycle of period 8, too little entropy and 6 mV of settling
test trimtable-known {codes that meet every map row, entropy per point} -body {
    lassign [run_tool $trimtable [list $sweep]] status output errors
    list $status [lrange [split [string trim $output] \n] 2 end]
} -result {0 {{| tt | 0 C | 0.55 V | 0 | 0, 1 | 0.72, at 1 |} {| tt | 70 C | 0.55 V | none | 0 | 0.55, at 0 |}}}

test trimtable-garbled {a row without a number fails} -body {
    set path [file join $scratchDir garbled.csv]
    set channel [open $path w]
    puts $channel "row,where,value,unit,netlist"
    puts $channel "map_slope,tt temp=0 trim_code=0.0 vdd=0.55,steep,,schematic"
    close $channel
    lindex [run_tool $trimtable [list $path]] 0
} -result 1

test trimtable-missing-row {a code without its settling row fails} -body {
    set path [file join $scratchDir short.csv]
    set channel [open $path w]
    puts $channel "row,where,value,unit,netlist"
    foreach {row value} {map_slope 3 map_fixed_point 40 map_range 7 map_no_short_period 0 map_entropy 0.6} {
        puts $channel "$row,tt temp=0 trim_code=0.0 vdd=0.55,$value,,schematic"
    }
    close $channel
    lindex [run_tool $trimtable [list $path]] 0
} -result 1

test trimtable-no-code {a place without trim_code fails} -body {
    set path [file join $scratchDir nocode.csv]
    set channel [open $path w]
    puts $channel "row,where,value,unit,netlist"
    puts $channel "map_slope,tt temp=0 vdd=0.55,3,,schematic"
    close $channel
    lindex [run_tool $trimtable [list $path]] 0
} -result 1

test trimtable-empty {a table with no map row fails} -body {
    set path [file join $scratchDir empty.csv]
    set channel [open $path w]
    puts $channel "row,where,value,unit,netlist"
    close $channel
    lindex [run_tool $trimtable [list $path]] 0
} -result 1

test trimtable-missing {a missing table fails} -body {
    lindex [run_tool $trimtable [list [file join $scratchDir no_such.csv]]] 0
} -result 1

cleanupTests
