# Unit tests: tclsh tests/all.tcl [tcltest options]

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join /tmp evertemp-tests-[pid]]
file delete -force $scratch
file mkdir [file join $scratch tmp] [file join $scratch logs]

# One interpreter, so test files run one after another with one Magic at a time
set passed 0
set failed 0
foreach folder {synth} {
    set log [file join $scratch logs $folder.out]
    configure -testdir [file join $here $folder] -tmpdir [file join $scratch tmp] -singleproc 1 -outfile $log {*}$argv
    set broken [runAllTests]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    puts -nonewline $text
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total pass skip fail]} {
        puts "tests/$folder: no tcltest summary"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$broken && $fail == 0} {
        # A test file that errored before its tests ran
        incr failed
    }
}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
