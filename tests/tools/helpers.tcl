package require tcltest 2.5
namespace import ::tcltest::*

set testDir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $testDir]]
set runDir [file join $root build tools]
set caseDir [file join $runDir cases]
set scratchDir [file join $runDir scratch]
set plantedDir [file join $root tests cases tools planted]
set tclsh [info nameofexecutable]

file mkdir $runDir $scratchDir
if {[catch {exec $tclsh [file join $root tests cases tools make_cases.tcl] $caseDir} message]} {
    error "case generator failed: $message"
}

# relative names must not resolve against the caller's folder
cd $runDir

# run a script in a fresh environment; returns {status stdout stderr}
proc run_tool {script arguments {environment {}}} {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    dict for {name value} $environment {
        set ::env($name) $value
    }
    set outFile [file join $::scratchDir stdout.txt]
    set errFile [file join $::scratchDir stderr.txt]
    set status 0
    if {[catch {exec $::tclsh $script {*}$arguments > $outFile 2> $errFile} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status "failed to run: $message"
        }
    }
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    return [list $status [read_text $outFile] [read_text $errFile]]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the lines "name = number" in order, as a list of name value pairs
proc figure_list {text} {
    set pairs {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend pairs $name $value
        }
    }
    return $pairs
}

# compare printed figures with {name expected tolerance} rows; returns the misses
proc misses {result answers} {
    lassign $result status output errors
    if {$status != 0} {
        return [list "exit $status: [string trim $errors]"]
    }
    set figures [figure_list $output]
    set found {}
    foreach {name value} $figures {
        dict set found $name $value
    }
    set misses {}
    foreach {name expected tolerance} $answers {
        if {![dict exists $found $name]} {
            lappend misses "$name missing"
            continue
        }
        set value [dict get $found $name]
        if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
            lappend misses "$name = $value, expected $expected +- $tolerance"
        }
    }
    return $misses
}

# an error run: exit 1, nothing on stdout, and a message matching the pattern
proc refused {result pattern} {
    lassign $result status output errors
    if {$status != 1} {
        return "exit $status, stdout [string trim $output], stderr [string trim $errors]"
    }
    if {[string trim $output] ne ""} {
        return "printed [string trim $output]"
    }
    if {![regexp -- $pattern $errors]} {
        return "stderr [string trim $errors] does not match $pattern"
    }
    return refused
}

# apply a unified diff to a copy of a tool; each hunk must match the source once
proc planted_copy {tool patchName} {
    set source [read_text [file join $::root tools $tool]]
    set lines [split [read_text [file join $::plantedDir $patchName]] \n]
    set hunks 0
    set index 0
    while {$index < [llength $lines]} {
        set line [lindex $lines $index]
        incr index
        if {![regexp {^@@ -\d+(?:,(\d+))? \+\d+(?:,(\d+))? @@} $line -> oldCount newCount]} {
            continue
        }
        if {$oldCount eq ""} { set oldCount 1 }
        if {$newCount eq ""} { set newCount 1 }
        set old ""
        set new ""
        while {$oldCount > 0 || $newCount > 0} {
            if {$index >= [llength $lines]} {
                error "$patchName: a hunk ends early"
            }
            set line [lindex $lines $index]
            incr index
            set text [string range $line 1 end]
            switch -- [string index $line 0] {
                " " - "" { append old $text\n; append new $text\n; incr oldCount -1; incr newCount -1 }
                "-" { append old $text\n; incr oldCount -1 }
                "+" { append new $text\n; incr newCount -1 }
                "\\" { }
                default { error "$patchName: unreadable patch line: $line" }
            }
        }
        set first [string first $old $source]
        if {$first < 0 || [string first $old $source [expr {$first + 1}]] >= 0} {
            error "$patchName: a hunk does not match [file join tools $tool] exactly once"
        }
        set source [string replace $source $first [expr {$first + [string length $old] - 1}] $new]
        incr hunks
    }
    if {$hunks == 0} {
        error "$patchName: no hunks"
    }
    set folder [file join $::scratchDir planted]
    file mkdir $folder
    foreach library {table.tcl entropy.tcl} {
        file copy -force [file join $::root tools $library] $folder
    }
    return [write_text [file join $folder [file rootname $patchName].tcl] $source]
}
