# Views written by a synthesiser run

source [file join [file dirname [file normalize [info script]]] common.tcl]
synthtest::stages views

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

test views-missing-kit-names-kit-and-startup {PDK_ROOT at a folder without the kit, with Magic started as make starts it, names the kit folder, the tech and the start-up file} -setup {
    set folder [synthtest::scratch no_kit [synthtest::case inverter.spice]]
    plant_stale_views $folder inverter
    set nokit [file join $folder nokit]
    file mkdir $nokit
    set startup [file join $nokit ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
} -body {
    lassign [synthtest::synth $folder inverter [list PDK_ROOT=$nokit] $startup] code output
    set left {}
    foreach {kind path} [view_paths $folder inverter] {
        if {[file exists $path]} {
            lappend left $kind
        }
    }
    set expected "synth inverter: rules: no kit folder $nokit/ihp-sg13g2 under PDK_ROOT, and Magic has loaded the tech minimum (*), not ihp-sg13g2 from the kit's start-up file $startup"
    list [expr {$code != 0}] [string match $expected [lindex [split [string trim $output] \n] end]] $left
} -result {1 1 {}}

# The synthesis line
proc synthesis_line {output cell} {
    set line ""
    regexp -line "^synth $cell: \\d+ sites.*\$" $output line
    return $line
}

test views-line-complete-search {the inverter's synthesis line gives the steps of its complete placement search} -setup {
    set folder [synthtest::scratch line_complete [synthtest::case inverter.spice]]
} -body {
    lassign [synthtest::synth $folder inverter] code output
    list $code [synthesis_line $output inverter]
} -result {0 {synth inverter: 4 sites, 0 breaks, placement search complete in 2 steps, routed in 1 rounds}}

test views-line-stopped-search {the buffer's synthesis line says its search stopped at a limit of 50, one under the 51 steps it needs} -setup {
    set folder [synthtest::scratch line_stopped [file join $synthtest::root cells evt_buf_1.spice]]
    synthtest::edit_once [file join $folder synth place.tcl] "variable step_limit 20000\n" "variable step_limit 50\n"
} -body {
    lassign [synthtest::synth $folder evt_buf_1] code output
    list $code [synthesis_line $output evt_buf_1] [file exists [file join $folder build gds evt_buf_1.gds]]
} -result {0 {synth evt_buf_1: 8 sites, 0 breaks, placement search stopped at its 50-step limit, routed in 4 rounds} 1}

test views-route-stop-after-stopped-search {a route that stops after a stopped search says the search stopped} -setup {
    set folder [synthtest::scratch route_stopped [synthtest::case oai21.spice]]
    synthtest::edit_once [file join $folder synth place.tcl] "variable step_limit 20000\n" "variable step_limit 5\n"
    synthtest::edit_once [file join $folder synth route.tcl] "variable round_limit 40\n" "variable round_limit 1\n"
} -body {
    lassign [synthtest::synth $folder oai21] code output
    list $code [regexp -line {^synth oai21: route: nets .* still share nodes after 1 rounds \(placement search stopped at its 5-step limit\)$} $output]
} -result {1 1}

test views-failed-run-clears-scratch {a run that stops removes the scratch folder an earlier crash left} -setup {
    set folder [synthtest::scratch failed_scratch [synthtest::case bad_model.spice]]
    set leftover [file join $folder build tmp bad_model]
    file mkdir $leftover
    synthtest::write_file [file join $leftover bad_model.gds] "stale gds\n"
} -body {
    lassign [synthtest::synth $folder bad_model] code output
    list [expr {$code != 0}] [file exists $leftover]
} -result {1 0}

test views-crash-after-gds-leaves-none {Magic stopping just after the GDS write leaves no view} -setup {
    set folder [synthtest::scratch crash_after_gds [synthtest::case inverter.spice]]
    plant_stale_views $folder inverter
    synthtest::edit_once [file join $folder synth views.tcl] "    gds write \$gds\n" \
        "    gds write \$gds\n    # Deliberate test bug: Magic stops right after the GDS is written\n    exit 1\n"
} -body {
    lassign [synthtest::synth $folder inverter] code output
    set left {}
    foreach {kind path} [view_paths $folder inverter] {
        if {[file exists $path]} {
            lappend left $kind
        }
    }
    # The GDS was written, in the scratch folder only
    list $code $left [file exists [file join $folder build tmp inverter inverter.gds]]
} -result {1 {} 1}

# make on a scratch root, with Magic replaced by a command that writes the GDS and fails
proc make_with_failing_magic {folder} {
    set fake [synthtest::case magic_writes_gds_and_fails.sh]
    set code [catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL LC_ALL=C \
        make -C $folder "MAGIC=sh $fake" build/gds/inverter.gds 2>@1} output]
    list $code $output
}

test views-make-deletes-failed-target {make deletes a GDS that a failed synthesiser run wrote} -setup {
    set folder [synthtest::scratch delete_on_error [synthtest::case inverter.spice]]
    file copy [file join $synthtest::root Makefile] $folder
} -body {
    lassign [make_with_failing_magic $folder] code output
    list $code [regexp {Deleting file 'build/gds/inverter.gds'} $output] \
        [file exists [file join $folder build gds inverter.gds]]
} -result {1 1 0}

test views-make-without-delete-on-error-keeps-target {without .DELETE_ON_ERROR the failed GDS stays, so the test above can fail} -setup {
    set folder [synthtest::scratch keep_on_error [synthtest::case inverter.spice]]
    set makefile [file join $folder Makefile]
    file copy [file join $synthtest::root Makefile] $makefile
    synthtest::edit_once $makefile ".DELETE_ON_ERROR:\n" "# Deliberate test bug: make keeps a failed target\n"
} -body {
    lassign [make_with_failing_magic $folder] code output
    list $code [file exists [file join $folder build gds inverter.gds]]
} -result {1 1}

# LEF as Magic writes it, tidied in a scratch copy
proc tidy {cell} {
    set path [file join [makeDirectory tidy] $cell.lef]
    file copy -force [synthtest::case magic_evt_inv_1.lef] $path
    set synth::cell $cell
    views::tidy_lef $path $cell
    return $path
}

test views-tidy-lef {the tidied LEF gains a first comment line and loses exactly the NOWIREEXTENSIONATPIN line} -body {
    set raw [split [synthtest::read_file [synthtest::case magic_evt_inv_1.lef]] \n]
    set tidied [split [synthtest::read_file [tidy evt_inv_1]] \n]
    list [lindex $raw 1] [lindex $tidied 0] [expr {[lrange $tidied 1 end] eq [lreplace $raw 1 1]}]
} -result {{  NOWIREEXTENSIONATPIN ON ;} {# Generated by synth/synth.tcl with Magic's lef write.} 1}

test views-tidy-lef-other-macro {a LEF without the cell's MACRO stops with the cell named} -body {
    tidy evt_inv_2
} -returnCodes error -match glob -result {synth evt_inv_2: views: */tidy/evt_inv_2.lef has no MACRO evt_inv_2}

test views-tidy-lef-garbled {a file that is not a LEF stops} -setup {
    set path [file join [makeDirectory tidy_garbled] inverter.lef]
    file copy -force [synthtest::case inverter.spice] $path
    set synth::cell inverter
} -body {
    views::tidy_lef $path inverter
} -returnCodes error -match glob -result {synth inverter: views: *inverter.lef has no MACRO inverter}

test views-tidy-lef-missing {a LEF that was not written stops with the cell named} -setup {
    set synth::cell no_such
} -body {
    views::tidy_lef [file join [temporaryDirectory] no_such.lef] no_such
} -returnCodes error -match glob -result {synth no_such: views: *no_such.lef was not written}

# Our LEF conventions: no NOWIREEXTENSIONATPIN, and the class for the cell's kind
proc lef_class {cell} {
    if {[regexp {_tap$} $cell]} {
        return "CORE WELLTAP"
    }
    if {[regexp {_fill_\d+$} $cell]} {
        return "CORE SPACER"
    }
    return CORE
}

proc lef_faults {path cell class} {
    if {![file exists $path]} {
        return [list "$path is missing"]
    }
    set text [synthtest::read_file $path]
    if {![regexp -line -indices "^MACRO $cell\[ \t\]*\$" $text macro]} {
        return [list "$path has no MACRO $cell"]
    }
    set faults {}
    if {[string first NOWIREEXTENSIONATPIN $text] >= 0} {
        lappend faults "$path has NOWIREEXTENSIONATPIN"
    }
    set body [string range $text [lindex $macro 1] end]
    if {![regexp -line {^\s*CLASS\s+([^;]*?)\s*;} $body -> found]} {
        lappend faults "$path has no CLASS for $cell"
    } elseif {$found ne $class} {
        lappend faults "$path has CLASS $found for $cell, not $class"
    }
    return $faults
}

proc built_cells {} {
    set text [synthtest::read_file [file join $synthtest::root Makefile]]
    if {![regexp -line {^CELLS := (.+)$} $text -> cells]} {
        error "no CELLS line in the Makefile"
    }
    return $cells
}

test views-lef-conventions {the built and committed LEF of every cell in the Makefile keep our conventions} -body {
    set faults {}
    foreach cell [built_cells] {
        foreach folder {build/lef lef} {
            lappend faults {*}[lef_faults [file join $synthtest::root $folder $cell.lef] $cell [lef_class $cell]]
        }
    }
    list [llength [built_cells]] $faults
} -result {14 {}}

test views-lef-conventions-classes {one class in place of the other is a fault, both ways round} -body {
    set build [file join $synthtest::root build lef]
    concat [lef_faults [file join $build evt_fill_1.lef] evt_fill_1 CORE] \
        [lef_faults [file join $build evt_inv_1.lef] evt_inv_1 "CORE SPACER"] \
        [lef_faults [file join $build evt_tap.lef] evt_tap "CORE SPACER"]
} -match glob -result {{*evt_fill_1.lef has CLASS CORE SPACER for evt_fill_1, not CORE}\
    {*evt_inv_1.lef has CLASS CORE for evt_inv_1, not CORE SPACER}\
    {*evt_tap.lef has CLASS CORE WELLTAP for evt_tap, not CORE SPACER}}

test views-lef-conventions-kinds {the class follows the cell's kind} -body {
    lmap cell {evt_tap evt_fill_1 evt_fill_4 evt_inv_1 evt_ama2_1 evt_tap_fill} {lef_class $cell}
} -result {{CORE WELLTAP} {CORE SPACER} {CORE SPACER} CORE CORE CORE}

test views-lef-conventions-faults {Magic's own LEF, a file that is not a LEF and a missing LEF are faults} -body {
    concat [lef_faults [synthtest::case magic_evt_inv_1.lef] evt_inv_1 CORE] \
        [lef_faults [synthtest::case inverter.spice] inverter CORE] \
        [lef_faults [file join [temporaryDirectory] no_such.lef] no_such CORE]
} -match glob -result {{*magic_evt_inv_1.lef has NOWIREEXTENSIONATPIN} {*inverter.spice has no MACRO inverter}\
    {*no_such.lef is missing}}

cleanupTests
