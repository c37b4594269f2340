#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

# name, process, vdda, temperature, res and cap, dvdd, proc
set crossings {
    ss_hot          ss 0.65 70 high    1.98 -1
    ff_cold         ff 0.55 0  low     1.62 1
    tt_cold         tt 0.60 0  typical 1.80 0
    tt_hot          tt 0.60 70 typical 1.80 0
    sf              sf 0.60 27 typical 1.80 0
    fs              fs 0.60 27 typical 1.80 0
    ss_cold_rc_low  ss 0.55 0  low     1.62 -1
    ff_hot_rc_high  ff 0.65 70 high    1.98 1
}
set benches {mapdc offset sleep whole}
set project signoff/alfin_chaos.toml

# whole goes first, being the longest, so that the short runs fill in beside it
set runOrder {whole mapdc offset sleep}
set parallel 2

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "$path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc crossing_names {} {
    return [lmap {name process vdd temp rc dvdd trim} $::crossings {set name}]
}

proc crossing {name} {
    foreach {crossing process vdd temp rc dvdd trim} $::crossings {
        if {$crossing eq $name} {
            return [dict create process $process vdd $vdd temp $temp rc $rc dvdd $dvdd proc $trim]
        }
    }
    fail "no crossing $name"
}

# the crossings as corners on top of the project's configuration
proc write_config {folder} {
    set text "# written by tools/crossings.tcl\ninclude = \"$::project\"\n"
    foreach {name process vdd temp rc dvdd trim} $::crossings {
        append text "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\n"
        append text "vdd = $vdd\ntemp = $temp\n"
        if {$rc ne "typical"} {
            append text "res = \"$rc\"\ncap = \"$rc\"\n"
        }
        append text "params = {dvdd = $dvdd, proc = $trim}\n"
    }
    write_text [file join $folder crossings.toml] $text
}

# the map rows carry four points each, so mapdc is held to the crossing's own point
proc run_command {folder bench name} {
    set command [list signoff sim [file join $folder crossings.toml] $bench --corner $name]
    if {$bench eq "mapdc"} {
        set point [crossing $name]
        lappend command --at temp=[dict get $point temp] --at vdd=[dict get $point vdd]
    }
    lappend command --samples 0 -j 1 --out [file join $folder $bench.$name]
    return $command
}

proc run_list {} {
    set runs {}
    foreach bench $::runOrder {
        foreach name [crossing_names] {
            lappend runs [list $bench $name]
        }
    }
    return $runs
}

# [[spec]] rows of a configuration and the files that it includes
proc read_rows {path} {
    set rows {}
    set row ""
    set table ""
    set lineNumber 0
    foreach line [split [read_text $path] \n] {
        incr lineNumber
        set line [string trim $line]
        if {[regexp {^\[\[?\s*([\w.]+)\s*\]\]?} $line -> name]} {
            if {$row ne ""} {
                lappend rows $row
            }
            set table $name
            set row [expr {$name eq "spec" ? [dict create file $path line $lineNumber] : ""}]
            continue
        }
        if {$table eq "" && [regexp {^include\s*=(.*)$} $line -> value]} {
            set includes [regexp -all -inline {"[^"]*"} $value]
            if {[llength $includes] == 0} {
                fail "$path: line $lineNumber: no file named in include"
            }
            foreach quoted $includes {
                lappend rows {*}[read_rows [string trim $quoted \"]]
            }
            continue
        }
        if {$table ne "spec" || ![regexp {^(name|figure|min|max|unit|samples|statistic)\s*=} $line -> key]} {
            continue
        }
        if {![regexp {^\w+\s*=\s*(?:"([^"]*)"|([-+]?[0-9][0-9._eE+-]*))\s*(#.*)?$} $line -> text number]} {
            fail "$path: line $lineNumber: unread value of $key"
        }
        dict set row $key [expr {$number ne "" ? $number : $text}]
    }
    if {$row ne ""} {
        lappend rows $row
    }
    foreach row $rows {
        if {![dict exists $row name] || ![dict exists $row figure]} {
            fail "[dict get $row file]: line [dict get $row line]: a row without a name or figure"
        }
    }
    return $rows
}

proc limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        set text "[dict get $row min] to [dict get $row max]$unit"
    } elseif {[dict exists $row min]} {
        set text "at least [dict get $row min]$unit"
    } else {
        set text "at most [dict get $row max]$unit"
    }
    if {[dict exists $row samples]} {
        if {[dict exists $row statistic]} {
            return "[dict get $row statistic] $text over [dict get $row samples] samples"
        }
        return "$text in each of [dict get $row samples] samples"
    }
    return $text
}

# one run's rows as {row figure value limit result}, its notes and its unread lines
proc read_run {folder bench name rows} {
    set run [dict create entries {} notes {} errors {} command "" seconds "" netlist ""]
    set logPath [file join $folder $bench.$name.log]
    set recordPath [file join $folder $bench.$name.run]
    set benchRows [lmap row $rows {
        expr {[string match $bench.* [dict get $row figure]] ? $row : [continue]}
    }]

    set verdicts {}
    set figures ""
    set finished 0
    if {![file isfile $logPath]} {
        dict lappend run notes "not run, no log $logPath"
    } else {
        if {![file isfile $recordPath]} {
            dict lappend run notes "the run did not finish, no record $recordPath"
        } else {
            foreach line [split [read_text $recordPath] \n] {
                if {[regexp {^(command|status|seconds) (.+)$} $line -> key value]} {
                    dict set run $key $value
                } elseif {[string trim $line] ne ""} {
                    dict lappend run errors "$recordPath: unread line '$line'"
                }
            }
        }

        set lines [split [string trimright [read_text $logPath]] \n]
        if {[regexp {^Not a sign-off\. (.*); runs in } [lindex $lines end] -> netlist]} {
            dict set run netlist $netlist
            set finished [file isfile $recordPath]
        } else {
            set last [expr {[llength $lines] ? [lindex $lines end] : "no output"}]
            dict lappend run notes "signoff did not finish: $last"
        }

        set lineNumber 0
        foreach line $lines {
            incr lineNumber
            if {[regexp "^${bench} ${name}(?: \[^:\]*)?: (.*)\$" $line -> text]} {
                set figures $text
            }
            if {![string match "row *" $line]} {
                continue
            }
            if {[regexp {^row (\S+), (met|missed) on the [^:]+: (\S+)(?: (\S+))? \([^)]*\) at ([^;]*)(?:; (.*))?$} \
                    $line -> row result value unit where extra]} {
                set text [string trim "$value $unit"]
                if {$extra ne ""} {
                    append text " ($extra)"
                }
                set problem [check_where $where $bench $name]
                if {$problem ne ""} {
                    dict lappend run errors "$logPath: line $lineNumber: $problem"
                    continue
                }
                dict set verdicts $row [list $text $result]
            } elseif {[regexp {^row (\S+), not measured: (.*)$} $line -> row reason]} {
                dict set verdicts $row [list "" "no value"]
                if {$reason ni [dict get $run notes]} {
                    dict lappend run notes $reason
                }
            } else {
                dict lappend run errors "$logPath: line $lineNumber: unread verdict '$line'"
                continue
            }
            if {$row ni [lmap benchRow $benchRows {dict get $benchRow name}]} {
                dict lappend run errors "$logPath: line $lineNumber: $row is no row of the $bench bench"
            }
        }
    }
    if {[llength [dict get $run errors]]} {
        set finished 0
        dict lappend run notes "the log was not read: [join [dict get $run errors] {, }]"
    }

    # a run that did not finish judges nothing, even where it printed a verdict
    foreach row $benchRows {
        set rowName [dict get $row name]
        set figure [lindex [split [dict get $row figure] .] 1]
        set value ""
        if {!$finished} {
            set result "no value"
        } elseif {[dict exists $verdicts $rowName]} {
            lassign [dict get $verdicts $rowName] value result
        } elseif {[dict exists $row samples]} {
            if {[regexp "(?:^|, )$figure=(\[^,\\s\]+)" $figures -> printed]} {
                set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
                set value [string trim "$printed $unit"]
            }
            set result "not judged"
        } else {
            set result "no value"
            dict lappend run notes "signoff gave no verdict on $rowName"
        }
        if {[dict exists $row samples] && $result eq "no value"} {
            set result "not judged"
        }
        dict lappend run entries [list $rowName $figure $value [limit_text $row] $result]
    }
    return $run
}

proc check_where {where bench name} {
    if {[lindex $where 0] ne $name} {
        return "judged at $where, not at $name"
    }
    if {$bench eq "mapdc"} {
        set point [crossing $name]
        if {![regexp {temp=(\S+) vdd=(\S+)$} $where -> temp vdd]
                || ![string is double -strict $temp] || ![string is double -strict $vdd]
                || abs($temp - [dict get $point temp]) > 1e-9
                || abs($vdd - [dict get $point vdd]) > 1e-9} {
            return "judged at $where, not at the point of $name"
        }
    }
    return ""
}

# a paragraph in lines of at most 95 characters
proc wrap {paragraph} {
    set text ""
    set line ""
    foreach word [regexp -all -inline {\S+} $paragraph] {
        if {$line ne "" && [string length "$line $word"] > 95} {
            append text $line\n
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    return "$text$line\n\n"
}

proc cell {text} {
    return [string map {| \\|} $text]
}

# the document, and a summary {met missed "no value" errors}
proc report {folder doc} {
    set rows [read_rows [file join $folder crossings.toml]]
    set counts [dict create met 0 missed 0 "no value" 0 "not judged" 0]
    set errors {}
    set seconds 0
    set finished 0
    set sections ""
    foreach bench $::benches {
        set table "| crossing | row | figure | value | limit | result |\n|---|---|---|---|---|---|\n"
        set runs "| crossing | netlist | time | command |\n|---|---|---|---|\n"
        set notes ""
        foreach name [crossing_names] {
            set run [read_run $folder $bench $name $rows]
            lappend errors {*}[dict get $run errors]
            foreach entry [dict get $run entries] {
                lassign $entry rowName figure value limit result
                dict incr counts $result
                append table "| $name | $rowName | $figure | [cell $value] | $limit | $result |\n"
            }
            set time [expr {[file isfile [file join $folder $bench.$name.log]] ? "not finished" : "not run"}]
            if {[string is integer -strict [dict get $run seconds]]} {
                set time "[dict get $run seconds] s"
                incr seconds [dict get $run seconds]
                incr finished
            }
            set command [dict get $run command]
            if {$command eq ""} {
                set command [join [run_command $folder $bench $name]]
            }
            append runs "| $name | [cell [dict get $run netlist]] | $time | `[cell $command]` |\n"
            foreach note [dict get $run notes] {
                append notes "- $name: $note\n"
            }
        }
        append sections "\n### $bench\n\n$table\n$runs"
        if {$notes ne ""} {
            append sections "\nRows without a value, by run:\n\n$notes"
        }
    }

    set leftOut [lmap row $rows {
        expr {[dict exists $row samples] ? [dict get $row name] : [continue]}
    }]
    set total [expr {[llength $::benches] * [llength [crossing_names]]}]

    set text "# Crossings\n\n"
    append text [wrap "Written by `make crossings` (`tools/crossings.tcl`) from the `signoff sim`\
            runs under build/crossings. It is generated, so changes go into the script."]
    append text [wrap "The corners of the specification pair the slow process with low supply and\
            cold, and the fast process with high supply and heat. Before the corners count as closed,\
            the shortest bench of each block (`mapdc` for the map cell, holds and ladder, `offset`\
            for the latch, `sleep` for the footers) and the whole circuit (`whole`) are run once at\
            the crossings below, outside CI. A block that fails at a crossing is mended and the case\
            kept as a row, or listed in `signoff/pending`."]
    append text "## Crossings\n\n"
    append text "| crossing | process | vdda | dvdd | temperature | res and cap | proc |\n"
    append text "|---|---|---|---|---|---|---|\n"
    foreach {name process vdd temp rc dvdd trim} $::crossings {
        append text "| $name | $process | $vdd V | $dvdd V | $temp C | $rc | $trim |\n"
    }
    append text \n
    append text [wrap "`signoff sim` sets a process and the res and cap models only through a named\
            corner, so the crossings are corners of build/crossings/crossings.toml, which the script\
            writes. That file includes `$::project` and adds nothing but corners, so every row and\
            limit is the project's own. The logic rail is taken to the same end of its range as the\
            analog rail. Crossings on the slow or fast process keep the res and cap of ss_cold or\
            ff_hot, except the last two, which reverse them at the supply and temperature of those\
            corners. sf and fs take the typical trim code (proc 0), because the design states a code\
            for the slow, typical and fast process only."]
    append text [wrap "`--corner` judges every row at the crossing in place of its own corners, so the\
            power row (stated at tt) and the sleep row (stated at ff_hot) are judged at every\
            crossing too. The map rows carry four points of supply and temperature each, and `--at`\
            holds mapdc to the crossing's own point. `--samples 0` leaves out the rows judged over\
            mismatch samples ([join $leftOut {, }]), because a crossing is run once and without\
            mismatch. Their figure is listed from that run as not judged."]
    append text "## Results\n\n"
    append text [wrap "At the crossings [dict get $counts met] rows were met, [dict get $counts missed]\
            missed and [dict get $counts {no value}] gave no value, a row being counted once at each\
            crossing. $finished of the $total runs finished, in [format %.0f [expr {$seconds / 60.0}]]\
            minutes of run time, two at a time."]
    append text [string range $sections 1 end]
    write_text $doc $text
    return [list [dict get $counts met] [dict get $counts missed] [dict get $counts {no value}] $errors]
}

proc summarise {doc summary} {
    lassign $summary met missed empty errors
    foreach error $errors {
        puts stderr "crossings: $error"
    }
    puts "crossings: $met rows met, $missed missed, $empty with no value; see $doc"
    if {[llength $errors] || $missed || $empty} {
        exit 1
    }
}

# two runs at a time, each logged as it goes; the document is rewritten after every run
proc start_run {folder doc bench name} {
    set command [run_command $folder $bench $name]
    puts "== [join $command]"
    set log [open [file join $folder $bench.$name.log] w]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list drain_run $channel $log $folder $doc $bench $name $command \
            [clock seconds]]
    incr ::running
}

proc drain_run {channel log folder doc bench name command start} {
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "failed"}]
    }
    close $log
    set seconds [expr {[clock seconds] - $start}]
    write_text [file join $folder $bench.$name.run] \
            "command [join $command]\nstatus $status\nseconds $seconds\n"
    puts "   $bench at $name: exit $status after $seconds s"
    report $folder $doc
    incr ::running -1
}

proc run_all {folder doc} {
    if {![file isfile $::project]} {
        fail "$::project: no such file (run from the project's root)"
    }
    if {[auto_execok signoff] eq ""} {
        fail "signoff is not on PATH"
    }
    file delete -force $folder
    file mkdir $folder
    write_config $folder
    set ::running 0
    foreach run [run_list] {
        while {$::running >= $::parallel} {
            vwait ::running
        }
        start_run $folder $doc {*}$run
    }
    while {$::running > 0} {
        vwait ::running
    }
    summarise $doc [report $folder $doc]
}

lassign $argv mode folder doc
switch -- $mode {
    run {
        if {[llength $argv] != 3} {
            fail "usage: tclsh tools/crossings.tcl run FOLDER DOC"
        }
        run_all $folder $doc
    }
    report {
        if {[llength $argv] != 3} {
            fail "usage: tclsh tools/crossings.tcl report FOLDER DOC"
        }
        summarise $doc [report $folder $doc]
    }
    config {
        if {[llength $argv] != 2} {
            fail "usage: tclsh tools/crossings.tcl config FOLDER"
        }
        file mkdir $folder
        write_config $folder
        foreach run [run_list] {
            puts [join [run_command $folder {*}$run]]
        }
    }
    default {
        fail "usage: tclsh tools/crossings.tcl run|report FOLDER DOC, or config FOLDER"
    }
}
