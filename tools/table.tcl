# wrdata tables shared by the measurement scripts; the caller defines fail

proc number {token valueName} {
    upvar 1 $valueName value
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $token]} {
        return 0
    }
    # scan, not expr, so that a leading zero is never read as octal
    scan $token %g value
    return [expr {abs($value) < 1e300}]
}

# wrdata with wr_singlescale and wr_vecnames: a line of names, then rows
proc read_table {path columns} {
    if {[catch {open $path r} channel]} {
        fail "$path: $channel"
    }
    set text [read $channel]
    close $channel

    set rows {}
    set ::rowLines {}
    set header 0
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {!$header} {
            set names 0
            foreach field $fields {
                if {![number $field value]} {
                    incr names
                }
            }
            if {$names == 0} {
                fail "$path: line $lineNumber: no header line of vector names (set wr_vecnames)"
            }
            set header 1
            continue
        }
        if {[llength $fields] != $columns} {
            fail "$path: line $lineNumber: expected $columns numbers, found [llength $fields] fields"
        }
        set row {}
        foreach field $fields {
            if {![number $field value]} {
                fail "$path: line $lineNumber: '$field' is not a number"
            }
            lappend row $value
        }
        lappend rows $row
        lappend ::rowLines $lineNumber
    }
    if {!$header} {
        fail "$path: empty file, no header line"
    }
    return $rows
}

# linear interpolation on sorted abscissae, held beyond the ends
proc interpolate_on {xs values x} {
    if {$x <= [lindex $xs 0]} {
        return [lindex $values 0]
    }
    if {$x >= [lindex $xs end]} {
        return [lindex $values end]
    }
    set k 1
    while {[lindex $xs $k] < $x} {
        incr k
    }
    set x0 [lindex $xs $k-1]
    set v0 [lindex $values $k-1]
    return [expr {$v0 + ([lindex $values $k] - $v0) * ($x - $x0) / ([lindex $xs $k] - $x0)}]
}
