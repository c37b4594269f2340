#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "roles: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} {
        fail "$name is not set; run this through signoff"
    }
}
set root [pwd]
set folder $env(SIGNOFF_DIR)
set bench [file join $root benches roles.sp]
foreach path [list $bench $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
}
if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on PATH"
}
set channel [open [file join $folder .spiceinit] w]
puts $channel "setcs sourcepath = ( \$sourcepath '$root' )"
close $channel

set channel [open $bench r]
set lines [split [read $channel] \n]
close $channel
set body [join [lrange $lines 1 end] \n]

# the extracted core is flat, and its nets carry the schematic's path with _ for each level
set channel [open $env(SIGNOFF_NETLIST) r]
set netlist [read $channel]
close $channel
if {[regexp {\mxhold_xa_trkd\M} $netlist]} {
    set body [string map {{set hold = xcore.xhold.x} {set hold = xcore.xhold_x}
                          {set join = .} {set join = _}} $body]
} elseif {![regexp {\.subckt\s+th_pair\M} $netlist]} {
    fail "$env(SIGNOFF_NETLIST) has neither the hold's schematic nor its gate nets"
}

cd $folder
set channel [open roles.sp w]
puts $channel "alfin-chaos role change"
puts $channel ".include $env(SIGNOFF_HEADER)"
puts $channel ".include $env(SIGNOFF_NETLIST)"
puts $channel $body
close $channel
if {[catch {exec ngspice -b roles.sp >& roles.log}]} {
    set reason "ngspice failed"
    if {![catch {open roles.log r} channel]} {
        set found [regexp -all -inline -line {^error: .*$} [read $channel]]
        close $channel
        if {[llength $found]} {
            set reason [regsub -all {error: } [join $found {; }] {}]
        }
    }
    fail "$reason; see [file join $folder roles.log]"
}
set channel [open roles.log r]
set log [read $channel]
close $channel
puts [join [regexp -all -inline -line {^(?:role change .*|  \S.*)$} $log] \n]
foreach figure {gap_ns settle_ns} {
    if {![regexp -line "^$figure\\s*=\\s*(\\S+)" $log - value]} {
        fail "no $figure in [file join $folder roles.log]"
    }
    puts "$figure = $value"
}
