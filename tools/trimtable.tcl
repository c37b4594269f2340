#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "trimtable: $message"
    exit 1
}

# the map rows, their figures and limits, as in signoff/alfin_chaos.toml and its lock
set limits {
    map_slope {slope_steep min 1.5}
    map_fixed_point {fixed_margin_mv min 0}
    map_range {range_margin_mv min 0}
    map_no_short_period {short_period max 0}
    map_entropy {entropy_bits min 0.5}
    map_settle {settle_mv max 5}
}

if {[llength $argv] == 0} {
    fail "usage: tclsh tools/trimtable.tcl FOLDER ?FOLDER ...?"
}

# each FOLDER holds one run folder a point, named CORNER_temp_T_trim_code_C_vdd_V by signoff
# sim, with the fit's figures in post.log; a run whose fit failed has no figures
set points {}
foreach folder $argv {
    set runs [lsort [glob -nocomplain -types d -directory $folder *_temp_*_trim_code_*_vdd_*]]
    if {[llength $runs] == 0} {
        fail "$folder: no run folders"
    }
    foreach run $runs {
        set name [file tail $run]
        if {![regexp {^(.+)_temp_([-0-9.]+)_trim_code_([0-9.]+)_vdd_([0-9.]+)$} $name - corner temp code vdd]} {
            fail "$run: not a run folder of a trim sweep"
        }
        set code [expr {int(round($code))}]
        set key [list $corner $temp $vdd]
        if {$key ni $points} {
            lappend points $key
        }
        set values {}
        set log [file join $run post.log]
        if {[file exists $log]} {
            set channel [open $log r]
            foreach line [split [read $channel] \n] {
                if {[regexp {^(\w+) = (\S+)$} $line - figure value]} {
                    if {![string is double -strict $value]} {
                        fail "$log: '$line' is not a number"
                    }
                    dict set values $figure $value
                }
            }
            close $channel
        }
        dict set result $key $code $values
    }
}

# one row a corner and point: the codes that meet every map row, and the best entropy
# a code whose fit failed has no value of some rows and meets none of them
puts "| corner | temperature | vdda | codes that meet every map row | codes with entropy of 0.5 bit or more | best entropy (bit), at code | codes without a value |"
puts "|---|---|---|---|---|---|---|"
foreach key $points {
    lassign $key corner temp vdd
    set good {}
    set rich {}
    set blank {}
    set best ""
    foreach code [lsort -integer [dict keys [dict get $result $key]]] {
        set values [dict get $result $key $code]
        set ok 1
        set missing 0
        dict for {row limit} $limits {
            lassign $limit figure kind bound
            if {![dict exists $values $figure]} {
                set missing 1
                continue
            }
            set value [dict get $values $figure]
            if {($kind eq "min" && $value < $bound) || ($kind eq "max" && $value > $bound)} {
                set ok 0
            }
        }
        if {$missing} {
            lappend blank $code
            continue
        }
        if {$ok} {
            lappend good $code
        }
        set entropy [dict get $values entropy_bits]
        if {$entropy >= 0.5} {
            lappend rich $code
        }
        if {$best eq "" || $entropy > [lindex $best 0]} {
            set best [list $entropy $code]
        }
    }
    set goodText [expr {[llength $good] ? [join $good {, }] : "none"}]
    set richText [expr {[llength $rich] ? [join $rich {, }] : "none"}]
    set blankText [expr {[llength $blank] ? [join $blank {, }] : "none"}]
    set bestText [expr {$best eq "" ? "none" : "[lindex $best 0], at [lindex $best 1]"}]
    puts "| $corner | $temp C | $vdd V | $goodText | $richText | $bestText | $blankText |"
}
