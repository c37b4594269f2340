proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# the value of one metric in a stage's metrics file of the flow
proc metric {file name} {
    if {![file readable $file]} {
        fail "the flow left no [file tail $file]"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set number {-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
    if {![regexp "\"$name\": ($number)\[,\n \}\]" $text -> value]} {
        fail "no metric $name in $file"
    }
    return $value
}

foreach variable {FLOW_HOME PDK_ROOT} {
    if {![info exists env($variable)] || $env($variable) eq ""} {
        fail "$variable is not set"
    }
}
if {![file exists flow/config.mk]} {
    fail "run it from the project's root"
}

# a fresh run folder, so that every figure is this run's; the flow's strays land there too
set run build/flow
file delete -force $run
file mkdir $run
foreach variable {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($variable)
}
set start [clock seconds]
set failed [catch {
    exec make -C $run -f $env(FLOW_HOME)/Makefile FLOW_HOME=$env(FLOW_HOME) WORK_HOME=. \
        DESIGN_CONFIG=[file normalize flow/config.mk] >& $run/flow.log
}]
set seconds [expr {[clock seconds] - $start}]
if {$failed} {
    set channel [open $run/flow.log]
    set lines [split [string trimright [read $channel]] "\n"]
    close $channel
    puts stderr [join [lrange $lines end-19 end] "\n"]
    fail "the flow stopped after $seconds s; see $run/flow.log"
}
puts "flow: RTL to finished design in $seconds s ($run/flow.log)"

set logs $run/logs/sky130hd/alfin_logic/base
set reports $run/reports/sky130hd/alfin_logic/base
foreach file [list $run/results/sky130hd/alfin_logic/base/6_final.odb \
                  $run/results/sky130hd/alfin_logic/base/6_final.gds $reports/5_route_drc.rpt] {
    if {![file exists $file]} {
        fail "the flow left no $file"
    }
}

# the router's own count, and its report of the final iteration, must agree
set violations [metric $logs/5_2_route.json detailedroute__route__drc_errors]
set channel [open $reports/5_route_drc.rpt]
set listed [regexp -all -line {^\s*violation type:} [read $channel]]
close $channel
if {$listed != $violations} {
    fail "the router counts $violations violations and its report lists $listed"
}
puts "route_violations = $violations"

# flow/corners.tcl adds these to the final report's metrics; a corner without any path
# gives no slack at all
puts "flow: each slack at the slow corner (ss_100C_1v60), then the fast one (ff_n40C_1v95)"
foreach check {setup hold} {
    foreach corner {slow fast} {
        set slack [metric $logs/6_report.json finish__timing__${check}__ws__corner:$corner]
        if {abs($slack) > 1e6} {
            fail "no $check path at the $corner corner (slack $slack)"
        }
        puts "${check}_slack_ns = [format %.4f $slack]"
    }
}
