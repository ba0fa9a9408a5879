# Block extraction: flat Magic extraction of the routed GDS, with coupling capacitance, for ngspice

set root [file normalize [file join [file dirname [info script]] ..]]
set netlist ""

proc fail {message} {
    if {$::netlist ne ""} {
        file delete $::netlist
    }
    puts stderr "extract $::design: $message"
    exit 1
}

# Design and folder as for block/flow.tcl, ripple4 in build/block when unset
set design ripple4
if {[info exists ::env(DESIGN_NAME)] && $::env(DESIGN_NAME) ne ""} {
    set design $::env(DESIGN_NAME)
}
set out [file join $root build block]
if {[info exists ::env(RESULTS_DIR)] && $::env(RESULTS_DIR) ne ""} {
    set out [file normalize $::env(RESULTS_DIR)]
}
if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $design]} {
    fail "DESIGN_NAME '$design' is not a plain Verilog module name"
}
set netlist [file join $out $design.spice]

set gds [file join $out $design.gds]
if {![file isfile $gds]} {
    fail "no GDS $gds"
}
gds read $gds
if {[lsearch -exact [cellname list allcells] $design] < 0} {
    fail "no cell $design in $gds"
}
cellname rename $design ${design}_routed
load ${design}_routed

# Flat, keeping only the block's own pin labels, so cell ports never name block nets
flatten -dotoplabels $design
load $design
select top cell

# Extraction files go to a folder of their own
set work [file join $out extract]
file mkdir $work
cd $work
extract style ngspice()
extract all

ext2spice lvs
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o $netlist

# Devices of a layout netlist take pre_layout=0, as the characterised cells do,
# so the model adds no estimated fringe or overlap on top of the extracted ones
set handle [open $netlist]
set text [string map {"\n+" ""} [read $handle]]
close $handle
set lines {}
set devices 0
foreach line [split $text "\n"] {
    if {[regexp {^X\S+( \S+){4} sg13_hv_(n|p)mos } $line]} {
        append line " pre_layout=0"
        incr devices
    }
    lappend lines $line
}
if {$devices == 0} {
    fail "no thick-oxide device in the extracted netlist"
}
set handle [open $netlist w]
puts $handle [string trimright [join $lines "\n"]]
close $handle
puts "extract $design: $devices devices"
quit -noprompt
