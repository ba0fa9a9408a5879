package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tests faults caught.tcl]
set cases [file join $root tests cases reports]

test caught-1 {a new Cnt.f failure on a clean cell is caught} -body {
    caught $cases/fault.json $cases/clean.json drc evt_inv_1 Cnt.f
} -match glob -result {caught: drc fails evt_inv_1/Cnt.f*}

test caught-2 {a failure of another rule is not a catch} -body {
    caught $cases/fault_other_rule.json $cases/clean.json drc evt_inv_1 Cnt.f
} -returnCodes error -match glob -result {*does not fail drc on evt_inv_1/Cnt.f*}

test caught-3 {a cell that fails without the fault catches nothing} -body {
    caught $cases/fault.json $cases/clean_failing.json drc evt_inv_1 Cnt.f
} -returnCodes error -match glob -result {*does not pass drc in the clean run*}

test caught-4 {a missing report fails} -body {
    caught $cases/none.json $cases/clean.json drc evt_inv_1 Cnt.f
} -returnCodes error -match glob -result {no report*}

test caught-5 {a garbled report fails} -body {
    caught $cases/garbled.json $cases/clean.json drc evt_inv_1 Cnt.f
} -returnCodes error -match glob -result {*is not a signoff report*}

test caught-6 {a report without the check fails} -body {
    caught $cases/no_drc.json $cases/clean.json drc evt_inv_1 Cnt.f
} -returnCodes error -match glob -result {*has no drc check}

cleanupTests
