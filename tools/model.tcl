#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

set toolDir [file dirname [file normalize [info script]]]
source [file join $toolDir table.tcl]
source [file join $toolDir entropy.tcl]
source [file join $toolDir modelfit.tcl]

proc figure {name value {format %.6f}} {
    puts "$name = [format $format $value]"
}

proc read_columns {path columns} {
    set rows [read_table $path $columns]
    if {[llength $rows] == 0} {
        fail "$path: no rows"
    }
    return $rows
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} {
        fail "$name is not set; run this through signoff"
    }
}
set root [file dirname $toolDir]
set folder $env(SIGNOFF_DIR)
set bench [file join $root benches mapdc.sp]
set trim [file join $root benches trim.sp]
set sources [list [file join $root model alfin_map.sv] [file join $root model alfin_map_run.sv]]
foreach path [list $bench $trim $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) {*}$sources] {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
set iterations 1000000
set seed 1

# the map deck's own DC sweep, noise and one-step transient on the netlist of this corner
set channel [open $bench r]
set lines [split [read $channel] \n]
close $channel
set body [join [lrange $lines 1 end] \n]
set body [string map [list ".include benches/trim.sp" ".include $trim"] $body]

# the one-step levels reach below zero and up to where the stack, with the share of the last x,
# still lands inside the sweep, so that the measured loop map spans most of the sweep that the
# 33 points cover rather than the orbit's range alone
set levels {levels 25 level0 -0.04 rise {{(0.92 * vdd + 0.04) / (levels - 1)}}}
dict for {name value} $levels {
    if {![regsub -line "^\\.param $name = .*\$" $body ".param $name = $value" body]} {
        fail "$bench: no .param $name line"
    }
}
cd $folder
set channel [open model_map.sp w]
puts $channel "alfin-chaos map curve and loop map for the model"
puts $channel ".include $env(SIGNOFF_HEADER)"
puts $channel ".include $env(SIGNOFF_NETLIST)"
puts $channel $body
close $channel
if {[catch {exec ngspice -b model_map.sp > model_map.log 2>@1}]} {
    fail "ngspice failed; see [file join $folder model_map.log]"
}

# the transistors' loop map at 33 points, as the map rows take it. mapfit notes on stderr an
# orbit whose bits never change, so only its exit status tells a failure
set mapfit [file join $toolDir mapfit.tcl]
if {[catch {exec -ignorestderr tclsh $mapfit mapdc.dat onestep.dat bias.dat settle.dat} mapfitReport]} {
    fail "mapfit: $mapfitReport"
}
if {![regexp -line {^entropy_bits = (\S+)$} $mapfitReport - loopEntropy]} {
    fail "mapfit printed no entropy_bits"
}

# DC curve y(x)
set xs {}
set ys {}
foreach row [read_columns mapdc.dat 4] {
    lassign $row x g current y
    lappend xs $x
    lappend ys $y
}
set knots [curve_knots $xs $ys 1e-3 64]

# one tracking window settles as y = g(x) + r (start - g(x)) + e0
set steps [read_columns steps.dat 5]
if {[llength $steps] < 8} {
    fail "steps.dat: [llength $steps] steps, at least 8 needed"
}
set rows {}
set targets {}
foreach step $steps {
    lassign $step level start held
    set dc [interpolate_on $xs $ys $start]
    lappend rows [list [expr {$level - $dc}] 1.0]
    lappend targets [expr {$held - $dc}]
}
lassign [least_squares $rows $targets] residual pedestal

# the stack: x' = G y + a x + c + p (y - y_mid)^2 + k (y_end - start)
set heldSum 0.0
foreach step $steps {
    set heldSum [expr {$heldSum + [lindex $step 2]}]
}
set yMid [expr {$heldSum / [llength $steps]}]
set rows {}
set targets {}
foreach step $steps {
    lassign $step level start held next end
    lappend rows [list $held $start 1.0 [expr {($held - $yMid) ** 2}] [expr {$end - $level}]]
    lappend targets $next
}
lassign [least_squares $rows $targets] gain share lift curvature coupling

# taps and hold noise
lassign [lindex [read_columns taps.dat 3] 0] vshift vstart vref
lassign [lindex [read_columns bias.dat 3] 0] - - noise

set channel [open alfin_map.par w]
foreach name {gain share lift curvature coupling residual pedestal vstart vref} \
        value [list $gain $share $lift $curvature $coupling $residual $pedestal $vstart $vref] {
    puts $channel [format "%s %.9e" $name $value]
}
puts $channel [format "y_mid %.9e" $yMid]
puts $channel [format "noise_sigma %.9e" $noise]
puts $channel "slicer_offset 0"
foreach k $knots {
    puts $channel [format "knot_x %.9e" [lindex $xs $k]]
    puts $channel [format "knot_y %.9e" [lindex $ys $k]]
}
close $channel

# the 33 points with the level that the one-step transient started each from, in order of x
set ordered [lsort -real -index 1 [lrange $steps 0 end-2]]
set starts [lmap step $ordered {lindex $step 1}]
set levels [lmap step $ordered {lindex $step 0}]
set loop [read_columns loopmap.dat 3]
if {[llength $loop] != 33} {
    fail "loopmap.dat: [llength $loop] points, 33 expected"
}
set channel [open model_points.txt w]
foreach point $loop {
    set x [lindex $point 0]
    puts $channel [format "%.9e %.9e" $x [interpolate_on $starts $levels $x]]
}
# and every step of the transient from its own start and level
foreach step $steps {
    puts $channel [format "%.9e %.9e" [lindex $step 1] [lindex $step 0]]
}
close $channel

# the model at the same points, then its orbit
if {[catch {exec iverilog -g2012 -Wall -o alfin_map_run.vvp {*}$sources 2>@1} message]} {
    fail "iverilog: $message"
}
set command [list vvp -n alfin_map_run.vvp +map_params=alfin_map.par +map_seed=$seed \
        +points=model_points.txt +curve=model_curve_next.txt +bits=model_bits.txt \
        +iterations=$iterations]
if {[catch {exec {*}$command > model_run.log 2>@1}] || [file size model_run.log] == 0} {
    fail "vvp failed; see [file join $folder model_run.log]"
}
set channel [open model_run.log r]
set log [read $channel]
close $channel
if {[regexp -line {^alfin_map.*error.*$} $log message]} {
    fail $message
}

set modelNext [read_columns model_curve_next.txt 2]
if {[llength $modelNext] != 33 + [llength $steps]} {
    fail "model_curve_next.txt: [llength $modelNext] points, [expr {33 + [llength $steps]}] expected"
}
set squares 0.0
set channel [open model_curve.dat w]
puts $channel "x e_extracted e_model"
foreach point $loop model [lrange $modelNext 0 32] {
    lassign $point x e
    set next [lindex $model 1]
    set squares [expr {$squares + ($next - $e) ** 2}]
    puts $channel [format "%.9e %.9e %.9e" $x $e $next]
}
close $channel
set rms [expr {1000.0 * sqrt($squares / 33.0)}]

set squares 0.0
foreach step $steps model [lrange $modelNext 33 end] {
    set squares [expr {([lindex $model 1] - [lindex $step 3]) ** 2 + $squares}]
}
set onestepRms [expr {1000.0 * sqrt($squares / [llength $steps])}]

# the model's bits
set counts [read_bits model_bits.txt $iterations]
set lag1 [lag1_correlation $counts]

figure rms_mv $rms %.3f
figure mcv_entropy [mcv_entropy $counts] %.4f
figure markov_entropy [markov_entropy $counts] %.4f
if {$lag1 ne ""} {
    figure lag1_abs [expr {abs($lag1)}] %.4f
    figure lag1 $lag1 %.4f
} else {
    puts stderr "model: every bit is [lindex $counts 3], so lag1_abs is not printed"
}
figure ones_fraction [expr {double([lindex $counts 1]) / $iterations}] %.4f
figure onestep_rms_mv $onestepRms %.3f
figure loop_entropy_bits $loopEntropy %.4f
figure knots [llength $knots] %d
figure gain $gain %.4f
figure share $share %.4f
figure lift_v $lift %.4f
figure curvature $curvature %.4f
figure coupling $coupling %.4f
figure residual $residual %.4f
figure pedestal_mv [expr {1000.0 * $pedestal}] %.3f
figure noise_mv [expr {1000.0 * $noise}] %.4f
