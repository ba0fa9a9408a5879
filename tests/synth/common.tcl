# Helpers shared by the synthesiser tests

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval synthtest {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cases [file join $root tests cases]
    variable kit_magic [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic]
    variable tech [file join $kit_magic ihp-sg13g2.tech]
    variable magicrc [file join $kit_magic ihp-sg13g2.magicrc]
}

# Scratch files never go into the repository
if {[string first $synthtest::root/ [file normalize [temporaryDirectory]]/] == 0} {
    set synthtest::own_tmpdir [file join /tmp synth-tests-[pid]]
    file mkdir $synthtest::own_tmpdir
    configure -tmpdir $synthtest::own_tmpdir
    proc ::tcltest::cleanupTestsHook {} {
        file delete -force $::synthtest::own_tmpdir
    }
}

proc synthtest::stages {args} {
    variable root
    foreach stage [concat cell $args] {
        uplevel #0 [list source [file join $root synth $stage.tcl]]
    }
}

proc synthtest::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc synthtest::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc synthtest::case {name} {
    variable cases
    return [file join $cases $name]
}

# Replace text that must occur exactly once in a file
proc synthtest::edit_once {path old new} {
    set text [read_file $path]
    set count [regexp -all -- "***=$old" $text]
    if {$count != 1} {
        error "\"$old\" occurs $count times in $path, not once"
    }
    write_file $path [string map [list $old $new] $text]
}

# Copy of the kit's Magic tech folder
proc synthtest::kit_copy {name} {
    variable kit_magic
    set folder [makeDirectory $name]
    file copy $kit_magic [file join $folder magic]
    return [file join $folder magic]
}

# Scratch root with synth/ and cells/ holding the named netlists
proc synthtest::scratch {name args} {
    variable root
    set folder [makeDirectory $name]
    file copy [file join $root synth] [file join $folder synth]
    file mkdir [file join $folder cells]
    foreach path $args {
        file copy $path [file join $folder cells [file tail $path]]
    }
    return $folder
}

# Run the synthesiser in a scratch root: {exit_code output}
proc synthtest::synth {folder cell {environment {}} {startup ""}} {
    variable magicrc
    if {$startup eq ""} {
        set startup $magicrc
    }
    set log [file join $folder $cell.log]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec env {*}$environment CELL=$cell magic -dnull -noconsole -rcfile $startup \
            synth/synth.tcl < /dev/null >& $log} message options]
    } finally {
        cd $here
    }
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind process code
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $message
        }
    }
    return [list $code [read_file $log]]
}

# Rectangles of one layer of a .mag file, in nm
proc synthtest::mag_rects {path layer} {
    # Units are 10 nm, over the magscale ratio when there is one
    set unit 10.0
    set current ""
    set rects {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> numerator denominator]} {
            set unit [expr {10.0 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> current]} {
            continue
        } elseif {$current eq $layer
                && [regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $x1 $y1 $x2 $y2]
        }
    }
    return [lmap rect $rects {
        lmap value $rect {expr {round($value * $unit)}}
    }]
}

# Bounding boxes of touching rectangles, left to right
proc synthtest::shapes {rects} {
    variable root
    foreach {command stage} {::synth::find_root cell ::draw::pieces draw} {
        if {[info commands $command] eq ""} {
            uplevel #0 [list source [file join $root synth $stage.tcl]]
        }
    }
    set boxes {}
    foreach piece [draw::pieces $rects] {
        set x1 [tcl::mathfunc::min {*}[lmap rect $piece {lindex $rect 0}]]
        set y1 [tcl::mathfunc::min {*}[lmap rect $piece {lindex $rect 1}]]
        set x2 [tcl::mathfunc::max {*}[lmap rect $piece {lindex $rect 2}]]
        set y2 [tcl::mathfunc::max {*}[lmap rect $piece {lindex $rect 3}]]
        lappend boxes [list $x1 $y1 $x2 $y2]
    }
    return [lsort -integer -index 0 $boxes]
}
