#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "trimtable: $message"
    exit 1
}

set figures {slope_steep fixed_margin_mv range_margin_mv short_period}

if {[llength $argv] == 0} {
    fail "usage: tclsh tools/trimtable.tcl LOG ?LOG ...?"
}

# lines of signoff sim: mapdc CORNER temp=T trim_code=C vdd=V: name=value, ...
set points {}
foreach path $argv {
    if {[catch {open $path r} channel]} {
        fail "$path: $channel"
    }
    set lineNumber 0
    while {[gets $channel line] >= 0} {
        incr lineNumber
        if {![string match "mapdc *" $line]} {
            continue
        }
        if {![regexp {^mapdc (\S+) temp=(\S+) trim_code=(\S+) vdd=(\S+?):(.*)$} $line - corner temp code vdd rest]} {
            fail "$path: line $lineNumber: not a mapdc line with temp, trim_code and vdd"
        }
        foreach figure $figures {
            if {![regexp "(?:^|\[ ,\])$figure=(\[-+0-9.eE\]+)(?:,|\$| and)" $rest - value]
                    || ![string is double -strict $value]} {
                fail "$path: line $lineNumber: no number for $figure"
            }
            set values($figure) $value
        }
        set code [expr {int(round($code))}]
        set good [expr {$values(slope_steep) >= 1.5 && $values(fixed_margin_mv) >= 0
                && $values(range_margin_mv) >= 0 && $values(short_period) == 0}]
        set key [list $corner $temp $vdd]
        if {$key ni $points} {
            lappend points $key
        }
        dict set result $key $code [list $good $values(range_margin_mv) $values(short_period)]
    }
    close $channel
}
if {[llength $points] == 0} {
    fail "no mapdc lines in [join $argv {, }]"
}

# one row a corner and point: the codes whose map meets every map row and never locks
puts "| corner | temperature | vdda | codes that meet every map row | worst range margin over the codes (mV) |"
puts "|---|---|---|---|---|"
foreach key $points {
    lassign $key corner temp vdd
    set codes [lsort -integer [dict keys [dict get $result $key]]]
    set good {}
    set worst ""
    foreach code $codes {
        lassign [dict get $result $key $code] ok margin period
        if {$ok} {
            lappend good $code
        }
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
    }
    set text [expr {[llength $good] ? [join $good {, }] : "none"}]
    puts "| $corner | $temp C | $vdd V | $text | $worst |"
}
