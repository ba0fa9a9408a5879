# Cell name, failures and rule checks shared by the stages

namespace eval synth {
    variable cell ""
    variable checked {}
}

proc synth::fail {stage message} {
    variable cell
    error "synth $cell: $stage: $message"
}

# A check against rules. Its rule names are recorded in checked whether it passes or
# not, so that the rules the stages compare can be listed against the source table.
proc synth::need {stage names condition message} {
    variable checked
    foreach name $names {
        dict set checked $name 1
    }
    if {![uplevel 1 [list expr $condition]]} {
        if {[llength $names] > 0} {
            append message " ([join $names {, }])"
        }
        fail $stage $message
    }
}

# Root of a union-find array in the caller
proc synth::find_root {name index} {
    upvar 1 $name parent
    while {$parent($index) != $index} {
        set index $parent($index)
    }
    return $index
}

proc synth::cell_kind {cellname} {
    if {[regexp {_tap$} $cellname]} {
        return tap
    }
    if {[regexp {_fill_(\d+)$} $cellname]} {
        return fill
    }
    return logic
}

# Cell by kind, into the cell being edited
proc synth::draw_cell {root cellname} {
    set netlist [netlist::load [file join $root cells $cellname.spice] $cellname]
    set summary ""
    switch [cell_kind $cellname] {
        fill {
            regexp {_fill_(\d+)$} $cellname -> sites
            draw::frame $sites "CORE SPACER"
            draw::ports $netlist {} [expr {$sites * [row::get site_width]}]
        }
        tap {
            set sites [row::get tap_sites]
            set width [draw::frame $sites "CORE WELLTAP" 0]
            draw::ties $width
            draw::ports $netlist {} $width
        }
        logic {
            set placement [place::run $netlist]
            if {$placement eq ""} {
                fail place "no devices in a logic cell"
            }
            try {
                set routing [route::run $placement $netlist]
            } on error {message options} {
                # The order a stopped search kept may be the cause
                if {[dict get $placement search_stopped]} {
                    append message " ([place::outcome $placement])"
                }
                return -options $options $message
            }
            set width [draw::frame [dict get $placement width_sites] CORE]
            draw::gates $placement
            draw::regions $placement
            draw::wires $placement $routing
            draw::ports $netlist $routing $width
            set summary "[dict get $placement width_sites] sites, [dict get $placement breaks] breaks, [place::outcome $placement], routed in [dict get $routing rounds] rounds"
        }
    }
    draw::check_areas
    return $summary
}
