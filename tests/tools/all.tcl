package require tcltest 2.5

set testDir [file dirname [file normalize [info script]]]
if {[llength [glob -nocomplain -directory $testDir *.test]] == 0} {
    puts stderr "no test files in $testDir"
    exit 1
}
tcltest::configure -testdir $testDir {*}$argv
exit [expr {[tcltest::runAllTests] ? 1 : 0}]
