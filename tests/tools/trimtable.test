source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set trimtable [file join $root tools trimtable.tcl]

# a run folder as signoff sim leaves it, with the fit's figures in post.log
proc sweep_run {folder name figures} {
    file mkdir [file join $folder $name]
    set channel [open [file join $folder $name post.log] w]
    foreach {figure value} $figures {
        puts $channel "$figure = $value"
    }
    close $channel
}

set good {slope_steep 3.2 fixed_margin_mv 40.1 range_margin_mv 7.5 short_period 0 entropy_bits 0.61 settle_mv 1.2}
set sweep [file join $scratchDir sweep]
file delete -force $sweep
sweep_run $sweep tt_temp_0_trim_code_0.0_vdd_0.55 $good
sweep_run $sweep tt_temp_0_trim_code_1.0_vdd_0.55 [dict merge $good {range_margin_mv -2.5 entropy_bits 0.72}]
sweep_run $sweep tt_temp_70_trim_code_0.0_vdd_0.55 [dict merge $good {slope_steep 1.4 entropy_bits 0.55}]
sweep_run $sweep tt_temp_70_trim_code_1.0_vdd_0.55 [dict merge $good {short_period 8 entropy_bits 0.42 settle_mv 6.0}]
sweep_run $sweep tt_temp_70_trim_code_2.0_vdd_0.55 {}

# code 0 at 0 C meets every row; code 1 has a negative range margin. At 70 C code 0 has a
# slope under 1.5, code 1 a cycle of period 8 with too little entropy and 6 mV of settling,
# and the fit of code 2 failed
test trimtable-known {codes that meet every map row, entropy per point} -body {
    lassign [run_tool $trimtable [list $sweep]] status output errors
    list $status [lrange [split [string trim $output] \n] 2 end]
} -result {0 {{| tt | 0 C | 0.55 V | 0 | 0, 1 | 0.72, at 1 | none |} {| tt | 70 C | 0.55 V | none | 0 | 0.55, at 0 | 2 |}}}

test trimtable-garbled {a figure that is not a number fails} -body {
    set folder [file join $scratchDir garbled]
    file delete -force $folder
    sweep_run $folder tt_temp_0_trim_code_0.0_vdd_0.55 [dict merge $good {slope_steep steep}]
    lindex [run_tool $trimtable [list $folder]] 0
} -result 1

test trimtable-stray {a folder that is not a sweep run fails} -body {
    set folder [file join $scratchDir stray]
    file delete -force $folder
    sweep_run $folder tt_temp_0_trim_code_x_vdd_0.55 $good
    lindex [run_tool $trimtable [list $folder]] 0
} -result 1

test trimtable-empty {a folder with no run fails} -body {
    set folder [file join $scratchDir empty]
    file delete -force $folder
    file mkdir $folder
    lindex [run_tool $trimtable [list $folder]] 0
} -result 1

test trimtable-missing {a missing folder fails} -body {
    lindex [run_tool $trimtable [list [file join $scratchDir no_such]]] 0
} -result 1

cleanupTests
