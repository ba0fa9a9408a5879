# Layout synthesiser: CELL=name magic -dnull -noconsole -rcfile <kit magicrc> synth/synth.tcl
#
# Reads cells/CELL.spice, places and routes it on the row template, and writes
# build/mag, build/gds and build/lef views. Every dimension comes from the
# rules of the tech file that Magic has loaded. A run that stops leaves no view.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach stage {cell rules row netlist place route draw views} {
    source [file join $root synth $stage.tcl]
}


proc synth::run {root cellname} {
    variable cell $cellname
    views::remove $root $cellname
    rules::load [tech filename] [rules::kit_json]
    row::load
    file mkdir [file join $root build lef]
    row::write_site [file join $root build lef evt_hv_site.lef]
    load $cellname -force
    set summary [draw_cell $root $cellname]
    if {$summary ne ""} {
        puts "synth $cellname: $summary"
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
