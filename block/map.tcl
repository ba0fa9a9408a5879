# Block mapping: Yosys maps a design's Verilog or SystemVerilog onto our cells for the block flow

yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "map: $message"
    exit 1
}

source [file join $root block setting.tcl]

# Cells of a module whose type is not one of ours, as type and count
proc foreign_cells {design library} {
    set counts [dict create]
    set text [tee -q -s result.string dump $design/t:*]
    foreach {- type} [regexp -all -inline -line {^[ \t]*cell \\?(\S+) \S+$} $text] {
        if {$type ni $library} {
            dict incr counts $type
        }
    }
    return $counts
}

proc describe {counts} {
    set parts {}
    foreach type [lsort [dict keys $counts]] {
        lappend parts "[dict get $counts $type] $type"
    }
    return [join $parts {, }]
}

# ABC runs in a yosys of its own. A failing ABC ends yosys at once, beyond the
# reach of catch, and the stop must still name the cells that ABC was given.
proc map_gates {design liberty library} {
    set gates [foreign_cells $design $library]

    # Nothing left for ABC
    if {[dict size $gates] == 0} {
        return
    }
    set yosys [auto_execok yosys]
    if {$yosys eq ""} {
        fail "no yosys on the PATH to run abc in"
    }

    close [file tempfile before .il]
    close [file tempfile after .il]
    write_rtlil $before
    set commands "read_rtlil \"$before\"; abc -liberty \"$liberty\"; write_rtlil \"$after\""
    set failed [catch {exec {*}$yosys -Q -T -p $commands 2>@1} output]
    foreach line [split [string trimright $output \n] \n] {
        log $line
    }

    if {$failed} {
        file delete $before $after
        set reason [lindex [regexp -all -inline -line {^ERROR: .*$} $output] end]
        if {$reason eq ""} {
            set reason [lindex [split [string trimright $output \n] \n] end]
        }
        fail "abc failed on the cells of $design that are not ours, [describe $gates] ($reason)"
    }
    design -reset
    read_rtlil $after
    file delete $before $after
}

# Design and its sources
set design [setting DESIGN_NAME ""]
set rtl_files [setting RTL_FILES ""]
if {$design eq ""} {
    fail "DESIGN_NAME is not set"
}
if {$rtl_files eq ""} {
    fail "RTL_FILES is not set"
}
if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $design]} {
    fail "DESIGN_NAME '$design' is not a plain Verilog module name"
}
set verilog_sources {}
set slang_sources {}
foreach path $rtl_files {
    set path [file normalize $path]
    if {![file isfile $path] || ![file readable $path]} {
        fail "no RTL file $path"
    }
    if {[string tolower [file extension $path]] eq ".sv"} {
        lappend slang_sources $path
    } else {
        lappend verilog_sources $path
    }
}

set out [file normalize [setting RESULTS_DIR [file join $root build block]]]
set netlist [file join $out ${design}_mapped.v]
if {$netlist in [concat $verilog_sources $slang_sources]} {
    fail "RESULTS_DIR $out would overwrite the design's own ${design}_mapped.v"
}

# Our cell models, maps and Liberty
set models [lsort [glob -nocomplain -directory [file join $root verilog] *.v]]
if {![llength $models]} {
    fail "no cell models in [file join $root verilog]"
}
set library [lmap model $models {file rootname [file tail $model]}]
set alu_map [file join $root block alu_map.v]
set fa_map [file join $root block fa_map.v]
set liberty [file join $root lib evt_hv_tt_3p30V_27C.lib]
foreach path [list $alu_map $fa_map $liberty] {
    if {![file isfile $path]} {
        fail "no file $path"
    }
}

# A failed run leaves no netlist that the flow could take
file mkdir $out
file delete $netlist $netlist.partial

# Models as black boxes, then the design
read_verilog -specify -lib {*}$models
if {[llength $verilog_sources]} {
    read_verilog {*}$verilog_sources
}
if {[llength $slang_sources]} {
    read_slang {*}$slang_sources
}
set modules [split [string trim [tee -q -s result.string select -list-mod =*]] \n]
if {$design ni $modules || $design in $library} {
    fail "no module $design in RTL_FILES ([join [concat $verilog_sources $slang_sources] {, }])"
}

# Sums onto adders
synth -top $design -flatten -extra-map $alu_map
extract_fa
techmap -map $fa_map
opt_clean

# Remaining logic onto the Liberty's cells
map_gates $design $liberty $library
opt_clean

# Constants from tie cells
hilomap -singleton -hicell evt_tiehi HI -locell evt_tielo LO

# Every cell one of ours
set left [foreign_cells $design $library]
if {[dict size $left]} {
    fail "$design keeps cells that are not ours, [describe $left]"
}

write_verilog -noattr $netlist.partial
file rename -force $netlist.partial $netlist
