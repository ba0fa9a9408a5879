# ripple4: flat Magic extraction of the routed GDS, with coupling capacitance, for ngspice

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build block]
set netlist [file join $out ripple4.spice]

proc fail {message} {
    file delete [file join $::out ripple4.spice]
    puts stderr "extract ripple4: $message"
    exit 1
}

gds read [file join $out ripple4.gds]
if {[lsearch [cellname list allcells] ripple4] < 0} {
    fail "no cell ripple4 in build/block/ripple4.gds"
}
cellname rename ripple4 ripple4_routed
load ripple4_routed

# Flat, keeping only the block's own pin labels, so cell ports never name block nets
flatten -dotoplabels ripple4
load ripple4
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
puts "extract ripple4: $devices devices"
quit -noprompt
