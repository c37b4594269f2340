#!/usr/bin/env tclsh

set tool roles
source [file join [file dirname [file normalize [info script]]] deck.tcl]
require_signoff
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
write_spiceinit $folder $root
set body [deck_body $bench]

# the extracted core is flat, and its nets carry the schematic's path with _ for each level
set netlist [read_text $env(SIGNOFF_NETLIST)]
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
