source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set plots [file join $root tools plots.tcl]
set folder [file join $scratchDir plots]
file delete -force $folder
file mkdir $folder

# run folders as signoff leaves them: a map curve with a cliff, one-step points on it, and
# a model curve of 33 points
proc map_run {name {edit {}}} {
    set run [file join $::folder $name]
    file mkdir $run
    set text " v-sweep           g                 i_core            y_dc\n"
    for {set i 0} {$i <= 150} {incr i} {
        set x [expr {0.008 * $i}]
        set y [expr {0.55 - 0.4 / (1 + exp(-($x - 0.6) / 0.03)) + 0.6 * max(0, $x - 0.7)}]
        append text [format " %.9e  %.9e  %.9e  %.9e\n" $x [expr {2 * $y + 0.12}] -1e-6 $y]
    }
    write_text [file join $run mapdc.dat] [string map $edit $text]
    set text " x_start           y_held            x_next\n"
    foreach x {0.3 0.45 0.6 0.75 0.9 1.05} {
        append text [format " %.9e  %.9e  %.9e\n" $x 0.4 0.8]
    }
    write_text [file join $run onestep.dat] $text
    return $run
}

proc model_run {name {count 33}} {
    set run [file join $::folder $name]
    file mkdir $run
    set text " x e_extracted e_model\n"
    for {set i 0} {$i < $count} {incr i} {
        append text [format " %.6f %.6f %.6f\n" [expr {0.0375 * $i}] 0.7 0.71]
    }
    write_text [file join $run model_curve.dat] $text
    return $run
}

set tt [map_run tt_temp_0_vdd_0.55]
set ff [map_run ff_hot_temp_70_vdd_0.65]
set png [file join $folder map.png]

test plots-no-folder {a run folder that does not exist fails} -body {
    refused [run_tool $plots [list curves $png $tt [file join $folder no_such]]] {no such run folder}
} -result refused

test plots-no-sweep {a run folder without its sweep fails} -body {
    file mkdir [file join $folder empty]
    refused [run_tool $plots [list curves $png [file join $folder empty]]] {mapdc.dat: no such file}
} -result refused

test plots-garbled {a sweep value that is not a number fails} -body {
    set run [map_run ss_cold_temp_0_vdd_0.55 {e-06 e-0x6}]
    refused [run_tool $plots [list curves $png $run]] {is not a number}
} -result refused

test plots-columns {a sweep with other columns fails} -body {
    set run [map_run ss_cold_temp_70_vdd_0.55 {i_core i_vdda}]
    refused [run_tool $plots [list curves $png $run]] {expected 'v-sweep g i_core y_dc'}
} -result refused

test plots-model-short {a model curve of 32 points fails} -body {
    model_run tt 32
    refused [run_tool $plots [list curves $png $tt $ff -model [file join $folder tt]]] {32 rows, exactly 33}
} -result refused

test plots-model-unpaired {a model run of a corner without a map curve fails} -body {
    set run [model_run ss_cold]
    refused [run_tool $plots [list curves $png $tt $ff -model $run]] {no map curve of ss_cold}
} -result refused

test plots-orbit-outside {a one-step point outside the sweep fails} -body {
    set run [map_run tt_temp_70_vdd_0.65]
    write_text [file join $run onestep.dat] " x_start y_held x_next\n 1.5 0.4 0.8\n 0.3 0.4 0.8\n 0.4 0.4 0.8\n 0.5 0.4 0.8\n 0.6 0.4 0.8\n"
    refused [run_tool $plots [list orbit $png $run]] {outside the sweep}
} -result refused

# inputs that read cleanly get as far as gnuplot, which this run names wrongly on purpose
test plots-accepted {good runs with model curves reach the plotting step} -body {
    set model [model_run ff_hot]
    set result [run_tool $plots [list curves $png $tt $ff -model $model] {GNUPLOT nognuplot}]
    list [refused $result {nognuplot is not installed}] [file exists $png]
} -cleanup {
    unset -nocomplain ::env(GNUPLOT)
} -result {refused 0}

cleanupTests
