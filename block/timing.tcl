# Block timing: OpenSTA on the routed netlist and the flow's SPEF at both CI corners, with the longest path of each

set root [file normalize [file join [file dirname [info script]] ..]]
set corners {tt_3p30V_27C ss_3p00V_125C}

proc fail {message} {
    puts stderr "timing $::design: $message"
    exit 1
}

# One step with OpenSTA's messages captured, so that a warning stops the run as an error does
proc step {what script} {
    sta::redirect_string_begin
    set failed [catch {uplevel #0 $script} message]
    set output [sta::redirect_string_end]
    puts -nonewline $output
    if {$failed} {
        fail "$what: $message"
    }
    foreach line [split $output "\n"] {
        if {[regexp {^(Warning|Error)} $line]} {
            fail "$what: $line"
        }
    }
    return $output
}

# Names listed under a heading of report_parasitic_annotation, with the count checked
proc listed {report heading} {
    set lines [split $report "\n"]
    set index [lsearch -regexp $lines "^Found \[0-9\]+ $heading\\.\$"]
    if {$index < 0} {
        fail "report_parasitic_annotation printed no count of $heading"
    }
    regexp {^Found ([0-9]+) } [lindex $lines $index] - count
    set names {}
    foreach line [lrange $lines [expr {$index + 1}] end] {
        if {![regexp {^\s+(\S+)$} $line - name]} {
            break
        }
        lappend names $name
    }
    if {[llength $names] != $count} {
        fail "report_parasitic_annotation found $count $heading but listed [llength $names]"
    }
    return $names
}

# A driver whose net reaches no other pin or port carries no wire, so the SPEF has none for it
proc drives_nothing {name} {
    if {[get_ports -quiet $name] ne ""} {
        set net [get_nets -quiet $name]
    } else {
        set net [get_nets -quiet -of_objects [get_pins $name]]
    }
    if {$net eq "" || $net eq "NULL"} {
        return 1
    }
    return [expr {[llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] <= 1}]
}

proc edge {transition} {
    return [dict get {^ rise v fall} $transition]
}

source [file join $root block setting.tcl]

# Design, results and constraints, ripple4 in build/block when unset
set design [setting DESIGN_NAME ripple4]
if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $design]} {
    fail "DESIGN_NAME '$design' is not a plain Verilog module name"
}
set out [file normalize [setting RESULTS_DIR [file join $root build block]]]
set sdc [file normalize [setting SDC_FILE [file join $root block block.sdc]]]
set netlist [file join $out $design.v]
set spef [file join $out $design.spef]

set libs {}
foreach corner $corners {
    lappend libs [file join $root lib evt_hv_$corner.lib]
}
foreach {what path} [list Liberty [lindex $libs 0] Liberty [lindex $libs 1] "routed netlist" $netlist \
        SPEF $spef "SDC_FILE" $sdc] {
    if {![file isfile $path]} {
        fail "no $what $path"
    }
}

# Both corners in one run, each with its own Liberty and the one SPEF of the routed wires
step "corners" {define_corners {*}$corners}
foreach corner $corners lib $libs {
    step "Liberty of $corner" {read_liberty -corner $corner $lib}
}
step "netlist" {
    read_verilog $netlist
    link_design $design
}
step "SDC_FILE" {read_sdc $sdc}
step "SPEF" {read_spef $spef}

# Every net that joins two pins must have its wires in the SPEF
set annotation [step "parasitics" {report_parasitic_annotation -report_unannotated}]
set missing {}
foreach name [listed $annotation "unannotated drivers"] {
    if {![drives_nothing $name]} {
        lappend missing $name
    }
}
lappend missing {*}[listed $annotation "partially unannotated drivers"]
if {$missing ne ""} {
    fail "$spef has no wires for the nets driven by [join $missing {, }]"
}

# Longest path of each corner
foreach corner $corners {
    step "report at $corner" {report_checks -corner $corner -path_delay max -fields {slew cap} -digits 3}
    step "paths at $corner" {set ends [find_timing_paths -corner $corner -path_delay max]}
    if {$ends eq ""} {
        fail "no constrained path from an input to an output at $corner"
    }
    set end [lindex $ends 0]
    set start [[$end path] start_path]
    puts [format "timing %s %s: longest path %s %s to %s %s, arrival %.3f ns, slack %.3f ns" $design $corner \
        [get_full_name [$start pin]] [edge [$start edge]] [get_full_name [$end pin]] [edge [$end end_transition]] \
        [expr {[$end data_arrival_time] * 1e9}] [expr {[$end slack] * 1e9}]]
}
