#!/usr/bin/env tclsh

set tool whole
source [file join [file dirname [file normalize [info script]]] deck.tcl]
require_signoff
set root [pwd]
set folder $env(SIGNOFF_DIR)
set logic [file join $root build rtl alfin_cosim.vvp]
set bench [file join $root benches whole.sp]
foreach path [list $logic $bench $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
    if {![file isfile $path]} {
        fail "$path: no such file (make build compiles the logic)"
    }
}
# a logic compiled before its sources last changed may not match the harness's output vector
foreach source [glob [file join $root rtl *.sv]] {
    if {[file mtime $source] > [file mtime $logic]} {
        fail "$logic is older than $source (make build compiles the logic)"
    }
}
if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on PATH"
}

# d_cosim finds the logic and the includes relative to the run folder
file copy -force $logic [file join $folder alfin_cosim.vvp]
write_spiceinit $folder $root
set body [deck_body $bench]

# the drawn core is extracted flat, and its layout labels the hold plates xhold_xa_top1 and so
# on, so the seeds' initial conditions name those nets when the netlist is the extracted one
set netlist [read_text $env(SIGNOFF_NETLIST)]
if {[regexp {\mxhold_xa_top1\M} $netlist]} {
    set body [string map {xcore.xhold.xa. xcore.xhold_xa_ xcore.xhold.xb. xcore.xhold_xb_} $body]
}

# one run a seed: both holds at 0 V, then hold A at 0.45 V and hold B at 0.15 V. The two
# seeds run side by side, one ngspice each, which halves the bench's time
cd $folder
set figures {t_ready_us fail_seen early_bits power_uw vshift_error_mv}
set files {}
set runs {}
foreach seed {0 1} {
    set deck whole_$seed.sp
    set channel [open $deck w]
    puts $channel "alfin-chaos whole circuit, seed $seed"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".param seed_state = $seed"
    puts $channel [string map [list whole.dat whole_$seed.dat whole_map.dat whole_map_$seed.dat] $body]
    close $channel
    lappend runs $seed [open "|ngspice -b $deck >& whole_$seed.log" w]
}
set failed {}
foreach {seed pipe} $runs {
    if {[catch {close $pipe}]} {
        lappend failed $seed
    }
}
if {[llength $failed]} {
    # the deck's own error lines say why it stopped, such as ready never rising
    set reasons {}
    foreach seed $failed {
        set reason "ngspice failed"
        if {![catch {open whole_$seed.log r} channel]} {
            set found [regexp -all -inline -line {^error: .*$} [read $channel]]
            close $channel
            if {[llength $found]} {
                set reason [regsub -all {error: } [join $found {; }] {}]
            }
        }
        lappend reasons "seed $seed: $reason"
    }
    set seed [lindex $failed 0]
    fail "[join $reasons {, }]; see [file join $folder whole_$seed.log]"
}
foreach seed {0 1} {
    set channel [open whole_$seed.log r]
    set log [read $channel]
    close $channel
    foreach figure $figures {
        if {![regexp -line "^$figure\\s*=\\s*(\\S+)" $log - value]} {
            fail "seed $seed: no $figure in [file join $folder whole_$seed.log]"
        }
        puts "$figure = $value"
    }
    lappend files [file join $folder whole_$seed.dat]
}

# a seed whose fail rises after ready stops short of 128 bits. Its other figures are printed
# above, so the rows show what happened, but no seed's bit figures are, since the rows that
# need 128 bits must not be judged on one seed alone
cd $root
set reports {}
set short {}
foreach path $files {
    if {![catch {exec tclsh [file join $root tools bitstats.tcl] $path} report]} {
        lappend reports $report
    } elseif {[regexp {rising edges of clk with ready high, \d+ needed} $report]} {
        lappend short [regsub {^bitstats: } $report {}]
    } else {
        fail "bitstats: $report"
    }
}
if {[llength $short]} {
    puts stderr "whole: no bit figures, since [join $short {; }]"
} else {
    puts [join $reports \n]
}
