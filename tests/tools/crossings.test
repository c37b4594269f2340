source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set crossingsTool [file join $root tools crossings.tcl]
set crossingDir [file join $scratchDir crossings]

# crossing, temperature and supply as signoff prints them, and a slope that differs at each
set points {
    ss_hot 70.0 0.65 2.1
    ff_cold 0.0 0.55 2.2
    tt_cold 0.0 0.6 2.3
    tt_hot 70.0 0.6 2.4
    sf 27.0 0.6 2.5
    fs 27.0 0.6 2.6
    ss_cold_rc_low 0.0 0.55 2.7
    ff_hot_rc_high 70.0 0.65 2.8
}

set limitsText {kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.60
temp = 27
params = {dvdd = 1.80, proc = 0}

[[spec]]
name = "ready_time"
figure = "whole.t_ready_us"
max = 40
unit = "us"
about = "Enable to ready"

[[spec]]
name = "ones_fraction"
figure = "whole.ones_fraction"
min = 0.35
max = 0.65

[[spec]]
name = "sleep_current"
figure = "sleep.i_sleep_na"
max = 50
unit = "nA"
corners = ["ff_hot"]
reason = "leakage is greatest there"

[[spec]]
name = "offset_sigma"
figure = "offset.offset_mv"
max = 10  # before trim
unit = "mV"
samples = 30
statistic = "sigma"

[[spec]]
name = "map_slope"
figure = "mapdc.slope_steep"
min = 1.5
at = {temp = [0, 70], vdd = [0.55, 0.65]}
}

# every run met, each log as signoff sim prints it
proc default_logs {} {
    set logs {}
    foreach {name temp vdd slope} $::points {
        set where "$name temp=$temp vdd=$vdd"
        dict set logs mapdc.$name [list \
            "mapdc $where: vshift_v=0.11, slope_steep=$slope, range_margin_mv=12.5 and 40 more" \
            "row map_slope, met on the schematic: $slope (at least 1.5) at $where" \
            "row map_range, met on the schematic: 12.5 mV (at least 0) at $where" \
            "Not a sign-off. Schematic of vc_ladder, latch, map_cell, th_pair; runs in x/spec"]
        dict set logs offset.$name [list \
            "offset $name: t_up=8.1e-05, offset_mv=2.4137, hysteresis_mv=0.35" \
            "Not a sign-off. Schematic of latch; runs in x/spec"]
        dict set logs sleep.$name [list \
            "sleep $name: wake_peak=1.8, i_sleep_na=1.8353" \
            "row sleep_current, met on the schematic: 1.8353 nA (at most 50) at $name" \
            "Not a sign-off. Schematic of vc_ladder, latch, map_cell, th_pair; runs in x/spec"]
        dict set logs whole.$name [list \
            "whole $name: t_ready_us=30.5..35.75, ones_fraction=0.39..0.41" \
            "row ready_time, met on the schematic: 35.75 us (at most 40) at $name; 2 values from 30.5 to 35.75" \
            "row ones_fraction, met on the schematic: 0.39 (at least 0.35, at most 0.65) at $name; 2 values from 0.39 to 0.41" \
            "Not a sign-off. Schematic of vc_ladder, latch, map_cell, th_pair; runs in x/spec"]
    }
    return $logs
}

# a run folder for the report; changes is a dict of run to log lines, or to "none" for no log
proc make_runs {case changes} {
    set folder [file join $::crossingDir $case]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder limits.toml] $::limitsText
    write_text [file join $folder project.toml] [join [list \
            "include = \"[file join $folder limits.toml]\"" "" \
            {[library]} {cells = ["latch"]} "" \
            {[[spec]]} {name = "map_range"} {figure = "mapdc.range_margin_mv"} {min = 0} {unit = "mV"} "" \
            {[[bench]]} {name = "mapdc"} {deck = "benches/mapdc.sp"} ""] \n]
    write_text [file join $folder crossings.toml] \
            "include = \"[file join $folder project.toml]\"\n"
    set logs [dict merge [default_logs] $changes]
    dict for {run lines} $logs {
        if {$lines eq "none"} {
            continue
        }
        write_text [file join $folder $run.log] "[join $lines \n]\n"
        write_text [file join $folder $run.run] "command signoff sim $run\nstatus 0\nseconds 60\n"
    }
    return $folder
}

# exit status, the summary line, and the document's lines that match any of the patterns
proc report_case {case changes patterns} {
    set folder [make_runs $case $changes]
    set doc [file join $folder crossings.md]
    lassign [run_tool $::crossingsTool [list report $folder $doc]] status output errors
    set found {}
    if {[file isfile $doc]} {
        foreach line [split [read_text $doc] \n] {
            foreach pattern $patterns {
                if {[string match $pattern $line]} {
                    lappend found $line
                    break
                }
            }
        }
    }
    return [list $status [string trim $output] $found]
}

proc error_text {case changes} {
    set folder [make_runs $case $changes]
    lassign [run_tool $::crossingsTool [list report $folder [file join $folder crossings.md]]] \
            status output errors
    return [list $status [string map [list $folder FOLDER] [string trim $errors]]]
}

test crossings-all-met {every row met, mismatch rows listed as not judged} -body {
    report_case all_met {} {
        {| ss_hot | map_slope *} {| fs | map_range *} {| sf | offset_sigma *}
        {| ff_hot_rc_high | sleep_current *} {| tt_cold | ready_time *} {| tt_cold | ones_fraction *}
        {At the crossings *}
    }
} -match glob -result [list 0 {crossings: 40 rows met, 0 missed, 0 with no value; see *} [list \
        {At the crossings 40 rows were met, 0 missed and 0 gave no value, *} \
        {| ss_hot | map_slope | slope_steep | 2.1 | at least 1.5 | met |} \
        {| fs | map_range | range_margin_mv | 12.5 mV | at least 0 mV | met |} \
        {| sf | offset_sigma | offset_mv | 2.4137 mV | sigma at most 10 mV over 30 samples | not judged |} \
        {| ff_hot_rc_high | sleep_current | i_sleep_na | 1.8353 nA | at most 50 nA | met |} \
        {| tt_cold | ready_time | t_ready_us | 35.75 us (2 values from 30.5 to 35.75) | at most 40 us | met |} \
        {| tt_cold | ones_fraction | ones_fraction | 0.39 (2 values from 0.39 to 0.41) | 0.35 to 0.65 | met |}]]

test crossings-missed {a missed row at one crossing, the others met} -body {
    set where "ss_hot temp=70.0 vdd=0.65"
    report_case missed [dict create mapdc.ss_hot [list \
            "mapdc $where: slope_steep=1.2, range_margin_mv=-16.6" \
            "row map_slope, missed on the schematic: 1.2 (at least 1.5) at $where" \
            "row map_range, missed on the schematic: -16.6 mV (at least 0) at $where" \
            "Not a sign-off. Schematic of vc_ladder, latch, map_cell, th_pair; runs in x/spec"]] \
            {{| ss_hot | map_* *} {| ff_cold | map_slope *}}
} -match glob -result [list 1 {crossings: 38 rows met, 2 missed, 0 with no value; see *} [list \
        {| ss_hot | map_slope | slope_steep | 1.2 | at least 1.5 | missed |} \
        {| ss_hot | map_range | range_margin_mv | -16.6 mV | at least 0 mV | missed |} \
        {| ff_cold | map_slope | slope_steep | 2.2 | at least 1.5 | met |}]]

test crossings-not-measured {a bench that gave no value keeps its reason} -body {
    report_case not_measured [dict create whole.ff_cold [list \
            "whole ff_cold: the command of bench whole exited with 1: whole: seed 0: ngspice failed" \
            "row ready_time, not measured: 1 of 1 runs gave no value: at ff_cold, the command of bench whole exited with 1" \
            "row ones_fraction, not measured: 1 of 1 runs gave no value: at ff_cold, the command of bench whole exited with 1" \
            "Not a sign-off. Schematic of vc_ladder, latch, map_cell, th_pair; runs in x/spec"]] \
            {{| ff_cold | ready_time *} {| ff_cold | ones_fraction *} {- ff_cold:*}}
} -match glob -result [list 1 {crossings: 38 rows met, 0 missed, 2 with no value; see *} [list \
        {| ff_cold | ready_time | t_ready_us |  | at most 40 us | no value |} \
        {| ff_cold | ones_fraction | ones_fraction |  | 0.35 to 0.65 | no value |} \
        {- ff_cold: 1 of 1 runs gave no value: at ff_cold, the command of bench whole exited with 1}]]

test crossings-not-run {a run without a log has no value} -body {
    report_case not_run [dict create sleep.tt_hot none] \
            {{| tt_hot | sleep_current *} {- tt_hot:*} {| tt_hot |  | not run *}}
} -match glob -result [list 1 {crossings: 39 rows met, 0 missed, 1 with no value; see *} [list \
        {| tt_hot | sleep_current | i_sleep_na |  | at most 50 nA | no value |} \
        {| tt_hot |  | not run | `signoff sim * sleep --corner tt_hot --samples 0 -j 1 --out *sleep.tt_hot` |} \
        {- tt_hot: not run, no log *sleep.tt_hot.log}]]

test crossings-unfinished {a run that does not end in signoff's last line judges nothing} -body {
    report_case unfinished [dict create sleep.sf [list \
            "row sleep_current, met on the schematic: 1.8353 nA (at most 50) at sf" \
            "SIGNOFF ERROR: build/crossings/crossings.toml: an unknown key"]] \
            {{| sf | sleep_current *} {- sf:*}}
} -match glob -result [list 1 {crossings: 39 rows met, 0 missed, 1 with no value; see *} [list \
        {| sf | sleep_current | i_sleep_na |  | at most 50 nA | no value |} \
        {- sf: signoff did not finish: SIGNOFF ERROR: build/crossings/crossings.toml: an unknown key}]]

test crossings-no-verdict {a finished run without a verdict on one of its rows} -body {
    report_case no_verdict [dict create sleep.fs [list \
            "sleep fs: i_sleep_na=1.8353" \
            "Not a sign-off. Schematic of vc_ladder, latch, map_cell, th_pair; runs in x/spec"]] \
            {{| fs | sleep_current *} {- fs:*}}
} -match glob -result [list 1 {crossings: 39 rows met, 0 missed, 1 with no value; see *} [list \
        {| fs | sleep_current | i_sleep_na |  | at most 50 nA | no value |} \
        {- fs: signoff gave no verdict on sleep_current}]]

# unread input
test crossings-garbled-verdict {a verdict line without its colon} -body {
    error_text garbled [dict create sleep.ss_hot [list \
            "row sleep_current, met on the schematic 1.8353 nA (at most 50) at ss_hot" \
            "Not a sign-off. Schematic of latch; runs in x/spec"]]
} -result {1 {crossings: FOLDER/sleep.ss_hot.log: line 1: unread verdict 'row sleep_current, met on the schematic 1.8353 nA (at most 50) at ss_hot'}}

test crossings-wrong-point {mapdc judged at a point other than the crossing's} -body {
    set where "tt_hot temp=0.0 vdd=0.6"
    error_text wrong_point [dict create mapdc.tt_hot [list \
            "row map_slope, met on the schematic: 2.4 (at least 1.5) at $where" \
            "row map_range, met on the schematic: 12.5 mV (at least 0) at $where" \
            "Not a sign-off. Schematic of latch; runs in x/spec"]]
} -match glob -result {1 {crossings: FOLDER/mapdc.tt_hot.log: line 1: judged at tt_hot temp=0.0 vdd=0.6, not at the point of tt_hot*}}

test crossings-wrong-corner {a verdict at another corner} -body {
    error_text wrong_corner [dict create sleep.sf [list \
            "row sleep_current, met on the schematic: 1.8353 nA (at most 50) at fs" \
            "Not a sign-off. Schematic of latch; runs in x/spec"]]
} -result {1 {crossings: FOLDER/sleep.sf.log: line 1: judged at fs, not at sf}}

test crossings-foreign-row {a verdict on a row of another bench} -body {
    error_text foreign_row [dict create sleep.sf [list \
            "row sleep_current, met on the schematic: 1.8353 nA (at most 50) at sf" \
            "row ready_time, met on the schematic: 35.75 us (at most 40) at sf" \
            "Not a sign-off. Schematic of latch; runs in x/spec"]]
} -result {1 {crossings: FOLDER/sleep.sf.log: line 2: ready_time is no row of the sleep bench}}

test crossings-garbled-record {a run record with an unread line} -body {
    set folder [make_runs garbled_record {}]
    write_text [file join $folder offset.fs.run] "command signoff sim offset\nstatus 0\ntook 60\n"
    lassign [run_tool $crossingsTool [list report $folder [file join $folder crossings.md]]] \
            status output errors
    list $status [string map [list $folder FOLDER] [string trim $errors]]
} -result {1 {crossings: FOLDER/offset.fs.run: unread line 'took 60'}}

test crossings-no-config {a run folder without its configuration} -body {
    set folder [make_runs no_config {}]
    file delete [file join $folder crossings.toml]
    refused [run_tool $crossingsTool [list report $folder [file join $folder crossings.md]]] \
            {crossings.toml}
} -result refused

test crossings-garbled-config {a limit that is not a number} -body {
    set folder [make_runs garbled_config {}]
    write_text [file join $folder limits.toml] [string map {{max = 40} {max = [40]}} $limitsText]
    refused [run_tool $crossingsTool [list report $folder [file join $folder crossings.md]]] \
            {limits.toml: line 14: unread value of max}
} -result refused

test crossings-usage {no mode} -body {
    refused [run_tool $crossingsTool {}] {usage}
} -result refused

# the corners and commands that make crossings runs
test crossings-config-corners {the crossings as corners of the generated configuration} -body {
    set folder [file join $crossingDir config]
    lassign [run_tool $crossingsTool [list config $folder]] status output errors
    set text [read_text [file join $folder crossings.toml]]
    set blocks [lrange [split [string map [list "\[\[corner\]\]" \x01] $text] \x01] 1 end]
    list $status [llength $blocks] [lindex $blocks 0] [lindex $blocks 4] [lindex $blocks 7] \
            [string match "*include = \"signoff/alfin_chaos.toml\"*" $text]
} -result [list 0 8 {
name = "ss_hot"
process = "ss"
vdd = 0.65
temp = 70
res = "high"
cap = "high"
params = {dvdd = 1.98, proc = -1}

} {
name = "sf"
process = "sf"
vdd = 0.60
temp = 27
params = {dvdd = 1.80, proc = 0}

} {
name = "ff_hot_rc_high"
process = "ff"
vdd = 0.65
temp = 70
res = "high"
cap = "high"
params = {dvdd = 1.98, proc = 1}
} 1]

test crossings-config-commands {mapdc alone is held to its crossing's point} -body {
    set folder [file join $crossingDir config]
    lassign [run_tool $crossingsTool [list config $folder]] status output errors
    set lines [split [string trim $output] \n]
    list $status [llength $lines] \
            [string map [list $folder FOLDER] [lsearch -inline $lines "* whole --corner tt_cold *"]] \
            [string map [list $folder FOLDER] [lsearch -inline $lines "* mapdc --corner ff_cold *"]]
} -result {0 32 {signoff sim FOLDER/crossings.toml whole --corner tt_cold --samples 0 -j 1 --out FOLDER/whole.tt_cold} {signoff sim FOLDER/crossings.toml mapdc --corner ff_cold --at temp=0 --at vdd=0.55 --samples 0 -j 1 --out FOLDER/mapdc.ff_cold}}

cleanupTests
