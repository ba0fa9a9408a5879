# Layout synthesiser: CELL=name magic -dnull -noconsole -rcfile <kit magicrc> synth/synth.tcl
#
# Reads cells/CELL.spice, places and routes it on the row template, and writes
# build/mag, build/gds and build/lef views. Every dimension comes from the
# rules of the tech file that Magic has loaded. A run that stops leaves no view.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach stage {cell rules row netlist place route draw views} {
    source [file join $root synth $stage.tcl]
}

namespace eval synth {}

proc synth::cell_kind {cellname} {
    if {[regexp {_tap$} $cellname]} {
        return tap
    }
    if {[regexp {_fill_(\d+)$} $cellname]} {
        return fill
    }
    return logic
}

proc synth::tap_sites {} {
    set needed [expr {2 * [rules::get NW.e1] + [row::get min_width]}]
    set site [row::get site_width]
    return [expr {($needed + $site - 1) / $site}]
}

proc synth::run {root cellname} {
    variable cell $cellname
    views::remove $root $cellname
    rules::load [tech filename] [rules::kit_json]
    row::load
    file mkdir [file join $root build lef]
    row::write_site [file join $root build lef evt_hv_site.lef]
    set netlist [netlist::load [file join $root cells $cellname.spice] $cellname]

    load $cellname -force
    switch [cell_kind $cellname] {
        fill {
            regexp {_fill_(\d+)$} $cellname -> sites
            draw::frame $sites "CORE SPACER"
            draw::ports $netlist {} [expr {$sites * [row::get site_width]}]
        }
        tap {
            set sites [tap_sites]
            set width [draw::frame $sites "CORE WELLTAP" 0]
            draw::ties $width
            draw::ports $netlist {} $width
        }
        logic {
            set placement [place::run $netlist]
            if {$placement eq ""} {
                synth::fail place "no devices in a logic cell"
            }
            set routing [route::run $placement $netlist]
            set width [draw::frame [dict get $placement width_sites] CORE]
            draw::gates $placement
            draw::regions $placement
            draw::wires $placement $routing
            draw::ports $netlist $routing $width
            puts "synth $cellname: [dict get $placement width_sites] sites, [dict get $placement breaks] breaks, routed in [dict get $routing rounds] rounds"
        }
    }
    views::write $root $cellname
}

if {![info exists env(CELL)] || $env(CELL) eq ""} {
    puts stderr "synth: set CELL to the cell's name"
    exit 2
}
if {[catch {synth::run $root $env(CELL)} message]} {
    views::remove $root $env(CELL)
    puts stderr $message
    exit 1
}
puts "synth $env(CELL): views written"
quit -noprompt
