# Runs every tests/*.test file in one interpreter and ends on a line of counts.
package require tcltest

set here [file dirname [file normalize [info script]]]
set log [file join [file dirname $here] build tests tcltest.log]
file delete -force [file dirname $log]
file mkdir [file dirname $log]
tcltest::configure -testdir $here -singleproc 1 -outfile $log -tmpdir [file dirname $log]
set failed [tcltest::runAllTests]

set channel [open $log r]
set text [read $channel]
close $channel
puts -nonewline $text
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failures]} {
    puts "tcltest: no summary line in $log"
    exit 1
}
if {[regexp -line {^Test file error: .*$} $text error]} {
    puts "tcltest: a test file did not load ($error)"
    exit 1
}
if {$total == 0} {
    puts "tcltest: no test ran"
    exit 1
}
puts "tcltest: $passed passed, $failures failed, $skipped skipped"
exit [expr {$failed || $failures > 0}]
