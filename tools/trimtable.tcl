#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "trimtable: $message"
    exit 1
}

# the map rows and their limits, as in signoff/alfin_chaos.toml and its lock
set limits {
    map_slope {min 1.5}
    map_fixed_point {min 0}
    map_range {min 0}
    map_no_short_period {max 0}
    map_entropy {min 0.5}
    map_settle {max 5}
}

if {[llength $argv] == 0} {
    fail "usage: tclsh tools/trimtable.tcl VALUES.CSV ?VALUES.CSV ...?"
}

# values.csv of signoff sim: row,where,value,unit,netlist, where as "CORNER temp=T trim_code=C vdd=V"
set points {}
foreach path $argv {
    if {[catch {open $path r} channel]} {
        fail "$path: $channel"
    }
    set lineNumber 0
    while {[gets $channel line] >= 0} {
        incr lineNumber
        if {$lineNumber == 1} {
            if {[string trim $line] ne "row,where,value,unit,netlist"} {
                fail "$path: line 1: not the header of a values table"
            }
            continue
        }
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "$path: line $lineNumber: expected 5 fields, found [llength $fields]"
        }
        lassign $fields row where value
        if {![dict exists $limits $row]} {
            continue
        }
        set corner [lindex $where 0]
        set temp ""; set code ""; set vdd ""
        foreach token [lrange $where 1 end] {
            regexp {^temp=(\S+)$} $token - temp
            regexp {^trim_code=(\S+)$} $token - code
            regexp {^vdd=(\S+)$} $token - vdd
        }
        if {$corner eq "" || $temp eq "" || $code eq "" || $vdd eq ""} {
            fail "$path: line $lineNumber: '$where' lacks a corner, temp, trim_code or vdd"
        }
        if {![string is double -strict $value] || ![string is double -strict $code]} {
            fail "$path: line $lineNumber: no number for $row"
        }
        set code [expr {int(round($code))}]
        set key [list $corner $temp $vdd]
        if {$key ni $points} {
            lappend points $key
        }
        dict set result $key $code $row $value
    }
    close $channel
}
if {[llength $points] == 0} {
    fail "no map rows in [join $argv {, }]"
}

# one row a corner and point: the codes that meet every map row, and the best entropy
puts "| corner | temperature | vdda | codes that meet every map row | codes with entropy of 0.5 bit or more | best entropy (bit), at code |"
puts "|---|---|---|---|---|---|"
foreach key $points {
    lassign $key corner temp vdd
    set good {}
    set rich {}
    set best ""
    foreach code [lsort -integer [dict keys [dict get $result $key]]] {
        set values [dict get $result $key $code]
        set ok 1
        dict for {row limit} $limits {
            if {![dict exists $values $row]} {
                fail "$corner $temp C $vdd V code $code: no value of $row"
            }
            lassign $limit kind bound
            set value [dict get $values $row]
            if {($kind eq "min" && $value < $bound) || ($kind eq "max" && $value > $bound)} {
                set ok 0
            }
        }
        if {$ok} {
            lappend good $code
        }
        set entropy [dict get $values map_entropy]
        if {$entropy >= 0.5} {
            lappend rich $code
        }
        if {$best eq "" || $entropy > [lindex $best 0]} {
            set best [list $entropy $code]
        }
    }
    set goodText [expr {[llength $good] ? [join $good {, }] : "none"}]
    set richText [expr {[llength $rich] ? [join $rich {, }] : "none"}]
    puts "| $corner | $temp C | $vdd V | $goodText | $richText | [lindex $best 0], at [lindex $best 1] |"
}
