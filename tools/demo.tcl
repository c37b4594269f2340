#!/usr/bin/env tclsh

# make demo: the whole circuit at tt with its logic, with progress while it runs

set root [pwd]
set out [file join $root build demo]
set folder [file join $out spec whole tt]
set log [file join $root build demo.log]
set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]

puts "== whole circuit with its logic at tt (0.60 V, 1.80 V, 27 C), trim code of the typical corner"
puts "   two seeds of 112 us side by side: both holds at 0 V, and hold A at 0.45 V with B at 0.15 V"
puts "   signoff sim signoff/alfin_chaos.toml whole --corner tt --samples 0 --out build/demo"
flush stdout

set pid [exec $signoff sim signoff/alfin_chaos.toml whole --corner tt --samples 0 --out $out >& $log &]
set start [clock seconds]

# a finished child stays as a zombie until reaped, so its state is read as well
proc running {pid} {
    set path /proc/$pid/stat
    if {[catch {open $path r} channel]} {
        return 0
    }
    set stat [read $channel]
    close $channel
    return [expr {[lindex [split [lindex [split $stat )] end] " "] 1] ne "Z"}]
}

# one line of progress every 15 s, for at most 40 minutes
set polls 0
while {[running $pid]} {
    if {[incr polls] > 160} {
        puts stderr "demo: signoff sim still running after 40 minutes, see $log"
        exit 1
    }
    after 15000
    set status {}
    foreach seed {0 1} {
        set seedLog [file join $folder whole_$seed.log]
        set state running
        if {![file exists $seedLog]} {
            set state waiting
        } elseif {[catch {exec grep -q {^t_ready_us} $seedLog}] == 0} {
            set state done
        }
        lappend status "seed $seed $state"
    }
    puts [format "   %4d s: %s" [expr {[clock seconds] - $start}] [join $status {, }]]
    flush stdout
}
set channel [open $log r]
set text [read $channel]
close $channel
if {![string match "*Not a sign-off*" [lindex [split [string trim $text] \n] end]]} {
    puts stderr "demo: signoff sim did not finish, see $log"
    puts stderr [string trim $text]
    exit 1
}
set command [file join $folder command.log]
if {![file exists $command]} {
    puts stderr "demo: no $command"
    exit 1
}
set channel [open $command r]
set lines [split [read $channel] \n]
close $channel
set shown 0
foreach line $lines {
    if {[regexp {^(t_ready_us|power_uw|ones_fraction|short_cycles|first_bits) } $line]} {
        puts $line
        incr shown
    }
}
if {$shown == 0} {
    puts stderr "demo: no figures in $command"
    exit 1
}
puts "   [expr {[clock seconds] - $start}] s in all; the log is build/demo.log"
