# Views written by a synthesiser run

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc view_paths {folder cell} {
    list mag [file join $folder build mag $cell.mag] \
        gds [file join $folder build gds $cell.gds] \
        lef [file join $folder build lef $cell.lef]
}

proc plant_stale_views {folder cell} {
    foreach {kind path} [view_paths $folder $cell] {
        file mkdir [file dirname $path]
        synthtest::write_file $path "stale $kind\n"
    }
}

# A written view and not the stale one
proc view_written {kind path cell} {
    if {![file exists $path]} {
        return 0
    }
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    switch -- $kind {
        mag {return [regexp {^magic\ntech ihp-sg13g2\n} $text]}
        gds {return [expr {[string range $text 0 3] eq "\x00\x06\x00\x02"}]}
        lef {return [regexp "\nMACRO $cell\n" $text]}
    }
}

test views-failed-run-leaves-none {a run that stops exits non-zero and removes stale views} -setup {
    set folder [synthtest::scratch failed_run [synthtest::case bad_model.spice]]
    plant_stale_views $folder bad_model
} -body {
    lassign [synthtest::synth $folder bad_model] code output
    set left {}
    foreach {kind path} [view_paths $folder bad_model] {
        if {[file exists $path]} {
            lappend left $kind
        }
    }
    list [expr {$code != 0}] [string match {*device XN1 is sg13_lv_nmos*} $output] $left
} -result {1 1 {}}

test views-good-run-writes-all {a run that passes exits zero and writes the mag, GDS and LEF views} -setup {
    set folder [synthtest::scratch good_run [synthtest::case inverter.spice]]
    plant_stale_views $folder inverter
} -body {
    lassign [synthtest::synth $folder inverter] code output
    set written {}
    foreach {kind path} [view_paths $folder inverter] {
        if {[view_written $kind $path inverter]} {
            lappend written $kind
        }
    }
    list $code $written
} -result {0 {mag gds lef}}

test views-no-pdk-root-names-cell {a run without PDK_ROOT stops with the cell named and leaves no view} -setup {
    set folder [synthtest::scratch no_pdk_root [synthtest::case inverter.spice]]
    plant_stale_views $folder inverter
} -body {
    lassign [synthtest::synth $folder inverter {-u PDK_ROOT}] code output
    set left {}
    foreach {kind path} [view_paths $folder inverter] {
        if {[file exists $path]} {
            lappend left $kind
        }
    }
    list [expr {$code != 0}] [regexp -line {^synth inverter: rules: PDK_ROOT is not set$} $output] $left
} -result {1 1 {}}

cleanupTests
