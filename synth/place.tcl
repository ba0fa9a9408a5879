# Placement splits the devices into fingers and pairs each PMOS finger with an NMOS
# finger of the same gate net and L, in a column under one straight poly gate. A
# depth-first search with a step limit orders the columns for the fewest diffusion
# breaks and then the shortest net spans, trying candidates in a fixed order so that
# one netlist always gives one layout. A search stopped at its limit keeps the best
# order found so far. Slots then alternate diffusion and gate on the site pitch, and a
# break leaves one empty slot between two diffusion slots.

namespace eval place {
    variable step_limit 20000
    variable break_weight 1000
}

proc place::fail {message} {
    synth::fail place $message
}

# Fingers within the diffusion windows
proc place::fingers {devices} {
    set result {}
    set limit [row::get max_fingers]
    set min_width [row::get min_width]
    foreach device $devices {
        dict with device {}
        set window [row::get [expr {$type eq "n" ? "nmos_max" : "pmos_max"}]]
        # Every gate is drawn Gat.a3 long, because one straight poly serves both rows
        set gate_length [rules::get Gat.a3]
        if {$l != $gate_length} {
            fail "line $line: $name has L = $l nm; the row draws every gate at Gat.a3 ($gate_length nm)"
        }
        set count [expr {max($ng, ($w + $window - 1) / $window)}]
        if {$count > $limit} {
            fail "line $line: $name (W = $w nm) is too wide for the row: it needs $count fingers of at most $window nm, and the template allows $limit"
        }
        set grid [rules::get grid]
        set finger_width [expr {$grid * round($w / double($grid * $count))}]
        if {$finger_width < $min_width} {
            fail "line $line: $name gives fingers of $finger_width nm, under the $min_width nm a contact needs"
        }
        for {set copy 0} {$copy < $m} {incr copy} {
            for {set index 0} {$index < $count} {incr index} {
                set left [expr {$index % 2 ? $drain : $source}]
                set right [expr {$index % 2 ? $source : $drain}]
                lappend result [dict create device $name type $type gate $gate \
                    left $left right $right w $finger_width l $l]
            }
        }
    }
    return $result
}

# PMOS and NMOS pairs by gate net and L
proc place::columns {fingers} {
    set columns {}
    set taken {}
    set index 0
    foreach finger $fingers {
        if {[dict get $finger type] ne "p"} {
            incr index
            continue
        }
        set partner ""
        set other 0
        foreach candidate $fingers {
            if {[dict get $candidate type] eq "n" && ![dict exists $taken $other]
                    && [dict get $candidate gate] eq [dict get $finger gate]
                    && [dict get $candidate l] == [dict get $finger l]} {
                set partner $candidate
                dict set taken $other 1
                break
            }
            incr other
        }
        lappend columns [dict create gate [dict get $finger gate] p $finger n $partner]
        incr index
    }

    # Unpaired NMOS
    set index 0
    foreach finger $fingers {
        if {[dict get $finger type] eq "n" && ![dict exists $taken $index]} {
            lappend columns [dict create gate [dict get $finger gate] p "" n $finger]
        }
        incr index
    }
    return $columns
}

# Left and right nets of one row
proc place::ends {column row flip} {
    set finger [dict get $column $row]
    if {$finger eq ""} {
        return {}
    }
    set left [dict get $finger left]
    set right [dict get $finger right]
    if {$flip} {
        return [list $right $left]
    }
    return [list $left $right]
}

proc place::orientations {column} {
    set result {}
    foreach flip_p {0 1} {
        if {$flip_p && [dict get $column p] eq ""} continue
        foreach flip_n {0 1} {
            if {$flip_n && [dict get $column n] eq ""} continue
            lappend result [list $flip_p $flip_n]
        }
    }
    return $result
}

# Diffusion break between two columns
proc place::breaks {left left_flips right right_flips} {
    foreach row {p n} flip_index {0 1} {
        set a [ends $left $row [lindex $left_flips $flip_index]]
        set b [ends $right $row [lindex $right_flips $flip_index]]
        if {$a ne "" && $b ne "" && [lindex $a 1] ne [lindex $b 0]} {
            return 1
        }
    }
    return 0
}

# Column order of least cost
proc place::search {columns} {
    variable step_limit
    variable best
    variable best_cost
    variable steps
    variable stopped
    set best {}
    set best_cost inf
    set steps 0
    set stopped 0
    extend $columns {} 0 {}
    if {$best eq ""} {
        fail "no column order found within $step_limit steps"
    }
    return $best
}

# Signal nets of a column
proc place::column_nets {column flips} {
    set nets [list [dict get $column gate]]
    foreach row {p n} flip_index {0 1} {
        lappend nets {*}[ends $column $row [lindex $flips $flip_index]]
    }
    return [lsearch -all -inline -not -regexp [lsort -unique $nets] {^(VDD|VSS)$}]
}

# One step of the depth-first search
proc place::extend {columns sequence cost last_seen} {
    variable step_limit
    variable best
    variable best_cost
    variable steps
    variable break_weight
    variable stopped
    if {$steps >= $step_limit} {
        set stopped 1
        return
    }
    incr steps
    set position [llength $sequence]
    if {$position == [llength $columns]} {
        if {$cost < $best_cost} {
            set best $sequence
            set best_cost $cost
        }
        return
    }

    # Candidates by added cost
    set used {}
    foreach entry $sequence {
        dict set used [lindex $entry 0] 1
    }
    set candidates {}
    set index 0
    foreach column $columns {
        if {![dict exists $used $index]} {
            foreach flips [orientations $column] {
                set added 0
                if {$position > 0} {
                    lassign [lindex $sequence end] last last_flips
                    set added [expr {$break_weight * [breaks [lindex $columns $last] $last_flips $column $flips]}]
                }
                foreach net [column_nets $column $flips] {
                    if {[dict exists $last_seen $net]} {
                        incr added [expr {$position - [dict get $last_seen $net]}]
                    }
                }
                lappend candidates [list $added $index $flips]
            }
        }
        incr index
    }
    foreach candidate [lsort -integer -index 0 $candidates] {
        if {$stopped} {
            return
        }
        lassign $candidate added index flips
        if {$cost + $added >= $best_cost} {
            continue
        }
        set seen $last_seen
        foreach net [column_nets [lindex $columns $index] $flips] {
            dict set seen $net $position
        }
        extend $columns [concat $sequence [list [list $index $flips]]] [expr {$cost + $added}] $seen
    }
}

# Slots and diffusion regions in column order
proc place::slots {columns order} {
    set slots [dict create]
    set regions {}
    set slot 0
    set open(p) ""
    set open(n) ""
    set breaks 0
    set previous ""
    foreach entry $order {
        lassign $entry index flips
        set column [lindex $columns $index]
        set split 0
        if {$previous ne ""} {
            set split [breaks [lindex $previous 0] [lindex $previous 1] $column $flips]
            incr breaks $split
        }
        set first [incr slot]
        if {$split} {
            incr slot 2
        }
        foreach row {p n} flip_index {0 1} {
            set here [ends $column $row [lindex $flips $flip_index]]
            set shared [expr {$open($row) ne "" && $here ne ""
                && [dict get [lindex $regions $open($row)] net] eq [lindex $here 0]}]
            if {$shared} {
                set region [lindex $regions $open($row)]
                dict set region slots [range_list [lindex [dict get $region slots] 0] $slot]
                dict set region right [expr {$slot + 1}]
                lset regions $open($row) $region
            } else {
                if {$open($row) ne ""} {
                    # Left region ends at the first slot
                    set region [lindex $regions $open($row)]
                    dict set region slots [range_list [lindex [dict get $region slots] 0] $first]
                    lset regions $open($row) $region
                }
                if {$here ne ""} {
                    lappend regions [dict create row $row net [lindex $here 0] \
                        slots [list $slot] left "" right [expr {$slot + 1}]]
                }
            }
            set open($row) ""
        }
        incr slot
        dict set slots $slot [dict create gate [dict get $column gate] p [dict get $column p] n [dict get $column n]]
        foreach row {p n} flip_index {0 1} {
            set here [ends $column $row [lindex $flips $flip_index]]
            if {$here ne ""} {
                lappend regions [dict create row $row net [lindex $here 1] \
                    slots [list [expr {$slot + 1}]] left $slot right ""]
                set open($row) [expr {[llength $regions] - 1}]
            }
        }
        set previous [list $column $flips]
    }
    incr slot
    return [dict create slots $slots regions $regions last_slot $slot \
        width_sites [expr {$slot + 1}] breaks $breaks]
}

proc place::range_list {from to} {
    set result {}
    for {set index $from} {$index <= $to} {incr index} {
        lappend result $index
    }
    return $result
}

# Region heights and contacts
proc place::finish {placement netlist} {
    set slots [dict get $placement slots]
    set counts {}
    foreach region [dict get $placement regions] {
        dict incr counts [dict get $region net]
    }
    set gates {}
    dict for {slot column} $slots {
        dict set gates [dict get $column gate] 1
    }
    set ports [dict get $netlist ports]
    set min_width [row::get min_width]
    set finished {}
    foreach region [dict get $placement regions] {
        set row [dict get $region row]
        set widths {}
        foreach side {left right} {
            set gate_slot [dict get $region $side]
            set width ""
            if {$gate_slot ne ""} {
                set width [dict get [dict get $slots $gate_slot] $row w]
            }
            dict set region ${side}_w $width
            if {$width ne ""} {
                lappend widths $width
            }
        }
        set net [dict get $region net]
        dict set region height [tcl::mathfunc::max $min_width {*}$widths]
        dict set region contact_height [tcl::mathfunc::min {*}$widths]
        # Only the inner node of a series stack goes without a contact
        dict set region contact [expr {$net in $ports || [dict exists $gates $net]
            || [dict get $counts $net] > 1 || [dict get $region left] eq "" || [dict get $region right] eq ""}]
        lappend finished $region
    }
    dict set placement regions $finished
    return $placement
}

# A cell must fit between two taps at the tap pitch, left edge to left edge
proc place::check_width {placement} {
    set room [expr {[row::get tap_pitch] / [row::get site_width] - [row::get tap_sites]}]
    set width [dict get $placement width_sites]
    if {$width > $room} {
        set message "the cell is $width sites wide with [dict get $placement breaks] breaks, over the $room sites between two taps at the tap pitch"
        if {[dict get $placement search_stopped]} {
            append message ", and the [outcome $placement]"
        }
        fail $message
    }
}

proc place::run {netlist} {
    variable step_limit
    variable steps
    variable stopped
    set fingers [fingers [dict get $netlist devices]]
    if {[llength $fingers] == 0} {
        return ""
    }
    set columns [columns $fingers]
    set order [search $columns]
    set placement [finish [slots $columns $order] $netlist]
    dict set placement search_steps $steps
    dict set placement search_limit $step_limit
    dict set placement search_stopped $stopped
    check_width $placement
    return $placement
}

# Search outcome for the synthesis line
proc place::outcome {placement} {
    if {[dict get $placement search_stopped]} {
        return "placement search stopped at its [dict get $placement search_limit]-step limit"
    }
    return "placement search complete in [dict get $placement search_steps] steps"
}
