# The layout synthesiser runs in Magic and builds the cell named by CELL from
# cells/CELL.spice. It places and routes the devices on the row template, paints them
# and writes the .mag, GDS and LEF views under build. The template's numbers are checked
# against the kit's rules, every other dimension is derived from the rules, and a run
# that stops leaves no view.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach stage {cell rules row netlist place route draw views} {
    source [file join $root synth $stage.tcl]
}

proc synth::run {root cellname} {
    variable cell $cellname
    views::remove $root $cellname

    # Rules, template and site
    rules::check_kit [tech name] [tech filename]
    rules::load [tech filename] [rules::kit_json]
    row::load
    file mkdir [file join $root build lef]
    row::write_site [file join $root build lef evt_hv_site.lef]

    # Cell and views
    load $cellname -force
    set summary [draw_cell $root $cellname]
    if {$summary ne ""} {
        puts "synth $cellname: $summary"
    }
    views::write $root $cellname
}

# Run for CELL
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
