# Synthesiser tests: tclsh tests/synth/all.tcl [tcltest options]

package require tcltest 2.5
namespace import ::tcltest::*

set scratch [file join /tmp synth-tests-[pid]]
file delete -force $scratch
file mkdir $scratch

# One interpreter, so test files run one after another with one Magic at a time
configure -testdir [file dirname [file normalize [info script]]] -tmpdir $scratch -singleproc 1 {*}$argv
set failed [runAllTests]

file delete -force $scratch
exit [expr {$failed ? 1 : 0}]
