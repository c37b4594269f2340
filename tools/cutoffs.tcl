#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "cutoffs: $message"
    exit 1
}

set alphaLog2 20
set window 64
set maxLag 8
set lowest 0.5
set highest 0.8
set biased 0.9

# cutoffs
# the quotient is rounded to 1e-9 before ceil, so that 20 / 0.8 gives 25 and not 26
proc rct_cutoff {entropy} {
    return [expr {1 + int(ceil(round($::alphaLog2 / $entropy * 1e9) / 1e9))}]
}

# smallest c with P(X >= c) <= alpha, which is 1 + CRITBINOM(64, 2^-H, 1 - alpha); the tail is
# summed from the top so that it keeps its digits
proc apt_cutoff {entropy} {
    set p [expr {2.0 ** -$entropy}]
    set alpha [expr {2.0 ** -$::alphaLog2}]
    set choose 1.0
    set tail 0.0
    for {set k $::window} {$k >= 0} {incr k -1} {
        set tail [expr {$tail + $choose * $p ** $k * (1.0 - $p) ** ($::window - $k)}]
        if {$tail > $alpha} {
            return [expr {$k + 1}]
        }
        set choose [expr {$choose * $k / ($::window - $k + 1)}]
    }
    return 0
}

# window model
# A window that is not constant is a leading run, a middle stretch and a trailing run. Only the
# leading run meets the run carried in from the window before, and only the trailing run is
# carried on, so a window is kept as the mass of passing windows by leading run (b0, r0) and
# trailing run (b1, r1). Strings are counted as compositions of their ones and zeros into runs
# shorter than the repetition cutoff, exactly in Tcl's integers.

# ways to write n as j ordered parts, each from 1 to longest
proc compositions {longest} {
    array set ways {0,0 1}
    for {set n 1} {$n <= $::window} {incr n} {
        set ways($n,0) 0
    }
    for {set j 1} {$j <= $::window} {incr j} {
        for {set n 0} {$n <= $::window} {incr n} {
            set count 0
            for {set part 1} {$part <= min($n, $longest)} {incr part} {
                incr count $ways([expr {$n - $part}],[expr {$j - 1}])
            }
            set ways($n,$j) $count
        }
    }
    return [array get ways]
}

# strings of a length with given first and last bit and number of ones, every run shorter
# than the cutoff
proc stretch_counts {rct} {
    array set ways [compositions [expr {$rct - 1}]]
    set counts {}
    for {set length 1} {$length <= $::window - 2} {incr length} {
        foreach first {0 1} {
            foreach last {0 1} {
                for {set ones 0} {$ones <= $length} {incr ones} {
                    set own [expr {$first ? $ones : $length - $ones}]
                    set other [expr {$length - $own}]
                    set count 0
                    for {set runs 1} {$runs <= $own} {incr runs} {
                        set otherRuns [expr {$first == $last ? $runs - 1 : $runs}]
                        incr count [expr {$ways($own,$runs) * $ways($other,$otherRuns)}]
                    }
                    if {$count > 0} {
                        dict set counts $length,$first,$last,$ones $count
                    }
                }
            }
        }
    }
    return $counts
}

# mass of the passing windows of a source with P(1) = p1, keyed b0,r0,b1,r1
proc window_mass {p1 rct apt} {
    set p(1) $p1
    set p(0) [expr {1.0 - $p1}]
    set counts [stretch_counts $rct]
    set mass {}
    foreach b0 {0 1} {
        for {set r0 1} {$r0 < $rct && $r0 < $::window} {incr r0} {
            foreach b1 {0 1} {
                for {set r1 1} {$r1 < $rct && $r0 + $r1 <= $::window} {incr r1} {
                    set ends [expr {$p($b0) ** $r0 * $p($b1) ** $r1}]
                    set length [expr {$::window - $r0 - $r1}]
                    set sum 0.0
                    if {$length == 0} {
                        if {$b1 != $b0 && $r0 < $apt} {
                            set sum 1.0
                        }
                    } else {
                        for {set ones 0} {$ones <= $length} {incr ones} {
                            set key $length,[expr {1 - $b0}],[expr {1 - $b1}],$ones
                            if {![dict exists $counts $key]} {
                                continue
                            }
                            set same [expr {$r0 + ($b0 ? $ones : $length - $ones) + ($b1 == $b0 ? $r1 : 0)}]
                            if {$same < $apt} {
                                set sum [expr {$sum + [dict get $counts $key]
                                        * $p(1) ** $ones * $p(0) ** ($length - $ones)}]
                            }
                        }
                    }
                    if {$sum > 0.0} {
                        dict set mass $b0,$r0,$b1,$r1 [expr {$ends * $sum}]
                    }
                }
            }
        }
    }

    return $mass
}

# start-up and online verdicts of the RCT and APT
# The decision taken on the edge that raises ready is checked by the repetition count on that
# edge, so the start-up test covers it too, and it is also the first decision of the first
# online window. Returns the probability of failing before ready and, when asked, the expected
# number of online windows up to the one that fails, given that ready rose.
proc verdicts {p1 rct apt online} {
    set p(1) $p1
    set p(0) [expr {1.0 - $p1}]
    set mass [window_mass $p1 $rct $apt]

    # carried runs (v, L) as indices 0 .. 2 (rct - 1) - 1
    set states [expr {2 * ($rct - 1)}]
    set start [lrepeat $states 0.0]
    set table [lrepeat 2 [lrepeat $rct [lrepeat $states 0.0]]]
    dict for {key value} $mass {
        lassign [split $key ,] b0 r0 b1 r1
        set index [expr {$b1 * ($rct - 1) + $r1 - 1}]
        lset start $index [expr {[lindex $start $index] + $value}]
        lset table $b0 $r0 $index [expr {[lindex $table $b0 $r0 $index] + $value}]
    }

    # leading runs of every length up to r, per value
    for {set b0 0} {$b0 < 2} {incr b0} {
        for {set r0 1} {$r0 < $rct} {incr r0} {
            set row {}
            foreach here [lindex $table $b0 $r0] below [lindex $table $b0 [expr {$r0 - 1}]] {
                lappend row [expr {$here + $below}]
            }
            lset table $b0 $r0 $row
        }
    }

    # the start-up window, then its ready edge
    set ready 0.0
    for {set index 0} {$index < $states} {incr index} {
        set v [expr {$index / ($rct - 1)}]
        set length [expr {$index % ($rct - 1) + 1}]
        set hit [expr {$length + 1 >= $rct ? $p($v) : 0.0}]
        set ready [expr {$ready + [lindex $start $index] * (1.0 - $hit)}]
    }
    if {!$online} {
        return [expr {1.0 - $ready}]
    }

    # a window passes from carried run (v, L) when its leading run of v is shorter than
    # rct - L; column j of the transfer is the passing mass out of carried state j
    set transfer {}
    for {set index 0} {$index < $states} {incr index} {
        set v [expr {$index / ($rct - 1)}]
        set length [expr {$index % ($rct - 1) + 1}]
        set column {}
        foreach other [lindex $table [expr {1 - $v}] end] own [lindex $table $v [expr {$rct - 1 - $length}]] {
            lappend column [expr {$other + $own}]
        }
        lappend transfer $column
    }

    # sum over n >= 0 of T^n s is the solution x of (I - T) x = s
    set matrix {}
    for {set row 0} {$row < $states} {incr row} {
        set line {}
        for {set col 0} {$col < $states} {incr col} {
            lappend line [expr {($row == $col ? 1.0 : 0.0) - [lindex $transfer $col $row]}]
        }
        lappend line [lindex $start $row]
        lappend matrix $line
    }
    set visits [solve $matrix]
    set after [expr {[tcl::mathop::+ 0.0 {*}$visits] - [tcl::mathop::+ 0.0 {*}$start]}]
    return [list [expr {1.0 - $ready}] [expr {1.0 + $after / $ready}]]
}

# lag counts
# The source at H here flips (b[n] != b[n-1]) independently with probability flip, so its
# min-entropy is -log2(max(flip, 1 - flip)) a bit. The lag count reaches its cutoff c on
# decision k + c - 1 when b[n] = b[n - lag] for n = k .. k + c - 1, that is when the flips
# w = F[k-lag+1 .. k] have even parity and every later flip repeats the one lag before it. A
# run that starts after the first decision it can start on also needs F[k-lag] != F[k].
# Returns the probability that the count fails over a wake's start-up test (decisions
# 0 .. window, the last taken as ready rises) and the rate of failures a decision online. The
# first is the sum over the starts of a run, which is exact while two runs cannot fit in one
# start-up test (lag_exact) and an upper bound otherwise.
proc lag_exact {lag rct} {
    return [expr {2 * $rct + 1 > $::window + 1 - $lag}]
}

proc lag_alarm {flip lag rct} {
    set decisions [expr {$::window + 1}]
    set first 0.0
    set later 0.0
    for {set pattern 0} {$pattern < (1 << $lag)} {incr pattern} {
        set ones 0
        set chance 1.0
        for {set i 0} {$i < $lag} {incr i} {
            set bit [expr {($pattern >> $i) & 1}]
            incr ones $bit
            set chance [expr {$chance * ($bit ? $flip : 1.0 - $flip)}]
        }
        if {$ones % 2} {
            continue
        }
        set repeated 0
        for {set j 0} {$j < $rct - 1} {incr j} {
            incr repeated [expr {($pattern >> ($j % $lag)) & 1}]
        }
        set run [expr {$chance * $flip ** $repeated * (1.0 - $flip) ** ($rct - 1 - $repeated)}]
        set last [expr {($pattern >> ($lag - 1)) & 1}]
        set first [expr {$first + $run}]
        set later [expr {$later + $run * ($last ? 1.0 - $flip : $flip)}]
    }
    set starts [expr {$decisions - $rct - $lag}]
    if {$starts < 0} {
        return [list 0.0 $later]
    }
    return [list [expr {$first + $starts * $later}] $later]
}

# Gaussian elimination with partial pivoting on rows of coefficients and right-hand side
proc solve {matrix} {
    set size [llength $matrix]
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $col] == 0.0} {
            fail "the online windows never fail, so their expected number has no value"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $col]
        lset matrix $col $swap
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $col] / [lindex $swap $col]}]
            if {$factor == 0.0} {
                continue
            }
            set line {}
            foreach here [lindex $matrix $row] there $swap {
                lappend line [expr {$here - $factor * $there}]
            }
            lset matrix $row $line
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row end]
        for {set col [expr {$row + 1}]} {$col < $size} {incr col} {
            set sum [expr {$sum - [lindex $matrix $row $col] * [lindex $result $col]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# arguments
set usage "usage: tclsh tools/cutoffs.tcl ESTIMATE (min-entropy estimate in bit per bit, 0 to 1)"
if {[llength $argv] != 1} {
    fail $usage
}
set text [lindex $argv 0]
if {![regexp {^(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text] || [scan $text %f estimate] != 1
        || $estimate > 1.0} {
    fail "'$text' is not an entropy estimate from 0 to 1; $usage"
}
set entropy [expr {min($highest, max($lowest, $estimate))}]

set rct [rct_cutoff $entropy]
set apt [apt_cutoff $entropy]
set never [expr {$window + 1}]
lassign [verdicts $biased $rct $apt 1] biasedFail biasedWindows
set rctFail [verdicts $biased $rct $never 0]
set aptFail [verdicts $biased $never $apt 0]
set falseAlarm [verdicts [expr {2.0 ** -$entropy}] $rct $apt 0]
set flip [expr {2.0 ** -$entropy}]

puts [format "estimate = %.6g" $estimate]
puts [format "entropy = %.6g" $entropy]
puts "alpha_log2 = $alphaLog2"
puts "rct_cutoff = $rct"
puts "apt_cutoff = $apt"
puts "critbinom = [expr {$apt - 1}]"
puts "stuck_bits = $rct"
puts [format "biased_startup_fail = %.6g" $biasedFail]
puts [format "biased_rct_fail = %.6g" $rctFail]
puts [format "biased_apt_fail = %.6g" $aptFail]
puts [format "biased_online_windows = %.6g" $biasedWindows]
puts [format "ideal_false_alarm = %.6g" $falseAlarm]

# each lag count on a source at H that mostly flips and on one that mostly stays; a lock
# that starts on decision lock_passes_from or later passes the start-up test, and at most
# locked_bits_out of its decisions leave as bits
puts [format "flip_probability = %.6g" $flip]
puts "lag_wake_exact = [lag_exact 1 $rct]"
set wakeSum 0.0
for {set lag 1} {$lag <= $maxLag} {incr lag} {
    lassign [lag_alarm $flip $lag $rct] wake online
    lassign [lag_alarm [expr {1.0 - $flip}] $lag $rct] wakeSticky onlineSticky
    set wakeSum [expr {$wakeSum + max($wake, $wakeSticky)}]
    puts [format "lag_%d_false_alarm_wake = %.6g" $lag $wake]
    puts [format "lag_%d_false_alarm_online = %.6g" $lag $online]
    puts [format "lag_%d_false_alarm_wake_sticky = %.6g" $lag $wakeSticky]
    puts [format "lag_%d_false_alarm_online_sticky = %.6g" $lag $onlineSticky]
    puts "lag_${lag}_lock_passes_from = [expr {$window + 2 - $rct - $lag}]"
    puts "lag_${lag}_locked_bits_out = [expr {$rct - 1 + $lag}]"
}
puts [format "lag_false_alarm_wake_bound = %.6g" $wakeSum]

# a stuck source is the RCT's, one decision ahead of the lag-1 count
puts "rct_lock_passes_from = [expr {$window + 2 - $rct}]"
puts "rct_locked_bits_out = [expr {$rct - 1}]"
