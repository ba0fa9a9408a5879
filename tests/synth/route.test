# Router

source [file join [file dirname [file normalize [info script]]] common.tcl]
synthtest::stages rules row netlist place route

set synth::cell oai21
rules::load $synthtest::tech [rules::kit_json]
row::load
set netlist [netlist::load [synthtest::case oai21.spice] oai21]
set placement [place::run $netlist]
set nets [dict get $netlist ports]
foreach device [dict get $netlist devices] {
    lappend nets [dict get $device drain] [dict get $device gate] [dict get $device source]
}
set nets [lsort -unique $nets]
set default_limit $route::round_limit

# Rounds oai21 needs under the default limit
set needed ""
catch {set needed [dict get [route::run $placement $netlist] rounds]}
set short [expr {[string is integer -strict $needed] ? $needed - 1 : "none"}]

proc route_with_limit {limit} {
    set saved $route::round_limit
    set route::round_limit $limit
    try {
        return [route::run $::placement $::netlist]
    } finally {
        set route::round_limit $saved
    }
}

test route-oai21-needs-several-rounds {oai21 routes under the default limit and needs more than one round} -body {
    list [expr {[string is integer -strict $needed] && $needed >= 2}] [expr {$needed <= $route::round_limit}]
} -result {1 1}

test route-limit-one-fails-naming-nets {oai21 with a limit of one round stops, naming nets of the cell} -body {
    if {![catch {route_with_limit 1} message]} {
        return "routed"
    }
    if {![regexp {nets (.+) still share nodes after 1 rounds} $message -> named]} {
        return $message
    }
    set foreign [lmap net $named {expr {$net in $nets ? [continue] : $net}}]
    list [expr {[llength $named] > 0}] $foreign
} -result {1 {}}

test route-limit-at-needed-rounds-routes {oai21 routes with the round limit set to the rounds it needs} -body {
    dict get [route_with_limit $needed] rounds
} -result $needed

test route-limit-one-round-short-fails {oai21 stops with the round limit one under the rounds it needs} -body {
    route_with_limit $short
} -returnCodes error -match glob -result "*nets * still share nodes after $short rounds"

test route-limit-zero-stops-with-message {a round limit under one stops with the router's own message} -body {
    route_with_limit 0
} -returnCodes error -result {synth oai21: route: the round limit is 0; it must be 1 or more}

# Lone terminal group
# The grid is oai21's from the run above. Gate net A has one column, so one
# group of channel nodes, and the load of other nets is set on them by hand.
proc lone_pick {loads} {
    set group [lindex [dict get [route::groups $::placement $::netlist] A] 0]
    set candidates [lindex $group 2]
    if {[llength $candidates] != [llength $loads]} {
        return "[llength $candidates] candidates for [llength $loads] loads"
    }
    array unset route::usage
    foreach id $candidates load $loads {
        for {set count 0} {$count < $load} {incr count} {
            lappend route::usage($id) Y
        }
    }
    lassign [route::net A [list $group] 0.5] nodes edges contacts
    set chosen [dict keys $nodes]
    list [llength $chosen] [lsearch $candidates $chosen] [dict get $contacts $chosen]
}

test route-lone-least-load-last {a lone gate group takes its last candidate when that one carries the least load} -body {
    lone_pick {2 1 0}
} -result {1 2 {gate 2}}

test route-lone-least-load-first {a lone gate group takes its first candidate when that one carries the least load} -body {
    lone_pick {0 1 2}
} -result {1 0 {gate 2}}

test route-limit-restored {the round limit is back to its default after the tests} -body {
    set route::round_limit
} -result $default_limit

cleanupTests
