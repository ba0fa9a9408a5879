# Placement

source [file join [file dirname [file normalize [info script]]] common.tcl]
synthtest::stages rules row netlist place

set synth::cell place
rules::load $synthtest::tech [rules::kit_json]
row::load
set max_fingers [row::get max_fingers]
set nmos_window [row::get nmos_max]
set min_width [row::get min_width]
set gat_a3 [rules::get Gat.a3]
set default_steps $place::step_limit

proc place_case {cell} {
    place::run [netlist::load [synthtest::case $cell.spice] $cell]
}

proc place_with_limit {cell limit} {
    set saved $place::step_limit
    set place::step_limit $limit
    try {
        return [place_case $cell]
    } finally {
        set place::step_limit $saved
    }
}

# A built cell placed with the given step limit
proc place_built {cell limit} {
    set saved $place::step_limit
    set place::step_limit $limit
    try {
        return [place::run [netlist::load [file join $synthtest::root cells $cell.spice] $cell]]
    } finally {
        set place::step_limit $saved
    }
}

# Widths, height and contact height of the NMOS region of one net
proc region_heights {cell net} {
    set result {}
    foreach region [dict get [place_case $cell] regions] {
        if {[dict get $region row] eq "n" && [dict get $region net] eq $net} {
            lappend result [dict filter $region key left_w right_w height contact_height]
        }
    }
    return $result
}

# Unequal L
test place-unequal-l-not-shared {a PMOS and an NMOS on one gate with unequal L stop placement on the L that is not Gat.a3} -body {
    place_case unequal_l
} -returnCodes error -result "synth place: place: line 4: XP1 has L = 400 nm; the row draws every gate at Gat.a3 ($gat_a3 nm)"

test place-gate-drawn-at-device-l {a run with unequal L stops on the L that is not Gat.a3 and leaves no layout} -body {
    set folder [synthtest::scratch drawn_length [synthtest::case unequal_l.spice]]
    lassign [synthtest::synth $folder unequal_l] code output
    set message ""
    regexp -line {^synth unequal_l: .*$} $output message
    list $code $message [file exists [file join $folder build mag unequal_l.mag]]
} -result [list 1 "synth unequal_l: place: line 4: XP1 has L = 400 nm; the row draws every gate at Gat.a3 ($gat_a3 nm)" 0]

# Stacks
test place-stack-gate-gap {a two-high NMOS stack is drawn with its gates at least Gat.b1 apart} -body {
    # The case must put both NMOS on one diffusion with an uncontacted middle
    set middle {}
    foreach region [dict get [place_case stack2] regions] {
        if {[dict get $region row] eq "n" && [dict get $region net] eq "mid"} {
            lappend middle [expr {[dict get $region left] ne "" && [dict get $region right] ne ""}] \
                [dict get $region contact]
        }
    }
    if {$middle ne {1 0}} {
        return "middle region: $middle"
    }

    set folder [synthtest::scratch stack_gap [synthtest::case stack2.spice]]
    lassign [synthtest::synth $folder stack2] code output
    if {$code != 0} {
        return "synth exited $code: [lindex [split [string trim $output] \n] end]"
    }
    set mag [file join $folder build mag stack2.mag]
    set gates [synthtest::shapes [synthtest::mag_rects $mag hvnmos]]
    if {[llength $gates] != 2} {
        return "hvnmos shapes: $gates"
    }
    set left_edge [lindex $gates 0 2]
    set right_edge [lindex $gates 1 0]
    set gap [expr {$right_edge - $left_edge}]
    set between 0
    foreach contact [synthtest::mag_rects $mag hvndiffc] {
        if {[lindex $contact 0] >= $left_edge && [lindex $contact 2] <= $right_edge} {
            incr between
        }
    }
    set minimum [rules::get Gat.b1]
    list [expr {$gap >= $minimum ? "gap at least Gat.b1" : "gap $gap under Gat.b1 $minimum"}] \
        "$between contacts between"
} -result {{gap at least Gat.b1} {0 contacts between}}

# Width limit
test place-max-fingers-fits {a device that needs exactly max_fingers full fingers places} -body {
    set netlist [netlist::load [synthtest::case wide_fit.spice] wide_fit]
    set w [dict get [lindex [dict get $netlist devices] 0] w]
    if {$w != $max_fingers * $nmos_window} {
        return "case W is $w nm, not $max_fingers x $nmos_window"
    }
    set widths {}
    dict for {slot column} [dict get [place::run $netlist] slots] {
        lappend widths [dict get $column n w]
    }
    list [llength $widths] [lsort -unique $widths]
} -result [list $max_fingers $nmos_window]

test place-one-step-too-wide-stops {a device 5 nm wider than max_fingers full fingers stops as too wide for the row} -body {
    set netlist [netlist::load [synthtest::case wide_over.spice] wide_over]
    set w [dict get [lindex [dict get $netlist devices] 0] w]
    if {$w != $max_fingers * $nmos_window + 5} {
        return "case W is $w nm"
    }
    place::run $netlist
} -returnCodes error -match glob -result {*XN1 (W = 2605 nm) is too wide for the row*}

# Region heights
# A finger under min_width stops in place::fingers, so min_width never
# decides a region's height and only the two gates are compared.
test place-region-wider-gate-left {a contacted node between a wider left gate and a narrower right gate is as high as the left and contacted within the right} -body {
    region_heights stack_left_wide Z
} -result {{left_w 600 right_w 400 height 600 contact_height 400}}

test place-region-wider-gate-right {a contacted node between a narrower left gate and a wider right gate is as high as the right and contacted within the left} -body {
    region_heights stack_right_wide Z
} -result {{left_w 400 right_w 600 height 600 contact_height 400}}

# Finger width minimum
test place-finger-at-min-width-places {a device whose finger is exactly min_width places} -body {
    set widths {}
    dict for {slot column} [dict get [place_case narrow_fit] slots] {
        lappend widths [dict get $column n w]
    }
    set widths
} -result $min_width

test place-finger-under-min-width-stops {a device whose finger is 5 nm under min_width stops, naming the device and both widths} -body {
    place_case narrow_under
} -returnCodes error -result "synth place: place: line 3: XN1 gives fingers of [expr {$min_width - 5}] nm, under the $min_width nm a contact needs"

# Gate length
test place-length-at-gat-a3-places {a device at L = Gat.a3 places with its gate at that L} -body {
    set lengths {}
    dict for {slot column} [dict get [place_case length_at] slots] {
        lappend lengths [dict get $column n l]
    }
    set lengths
} -result $gat_a3

test place-length-over-gat-a3-stops {a device 5 nm longer than Gat.a3 stops, naming the device, its L and Gat.a3} -body {
    place_case length_over
} -returnCodes error -result "synth place: place: line 3: XN1 has L = [expr {$gat_a3 + 5}] nm; the row draws every gate at Gat.a3 ($gat_a3 nm)"

test place-length-under-gat-a3-stops {a device 5 nm shorter than Gat.a3 stops, naming the device, its L and Gat.a3} -body {
    place_case length_under
} -returnCodes error -result "synth place: place: line 3: XN1 has L = [expr {$gat_a3 - 5}] nm; the row draws every gate at Gat.a3 ($gat_a3 nm)"

# Cell width
# Two taps at the 36000 nm pitch, left edge to left edge, leave 36000 / 480 - 4 = 71
# sites between them for a cell.
proc width_outcome {width stopped} {
    place::check_width [dict create width_sites $width breaks 3 search_steps 7 search_limit 7 search_stopped $stopped]
    return fits
}

test place-width-at-room-fits {a cell of 71 sites fits between two taps} -body {
    width_outcome 71 0
} -result fits

test place-width-one-site-over-stops {a cell of 72 sites stops, naming its width and the room} -body {
    width_outcome 72 0
} -returnCodes error -result {synth place: place: the cell is 72 sites wide with 3 breaks, over the 71 sites between two taps at the tap pitch}

test place-width-over-after-stopped-search {a cell too wide after a stopped search says the search stopped} -body {
    width_outcome 72 1
} -returnCodes error -result {synth place: place: the cell is 72 sites wide with 3 breaks, over the 71 sites between two taps at the tap pitch, and the placement search stopped at its 7-step limit}

# Copies of one inverter abut without breaks, two sites a column and two at the ends.
# The step limit of 100 leaves room for the first complete order of 36 steps.
test place-copies-at-70-sites-place {34 copies of an inverter place in 70 sites} -body {
    dict get [place_with_limit copies_fit 100] width_sites
} -result 70

test place-copies-at-72-sites-stop {35 copies of an inverter stop at 72 sites} -body {
    place_with_limit copies_over 100
} -returnCodes error -match glob -result {synth place: place: the cell is 72 sites wide with 0 breaks, over the 71 sites*}

# Chains of inverters as a new user would write them
proc chain_netlist {count} {
    set name chain$count
    set lines [list "* $name: $count inverters from A to Y" ".subckt $name A Y VDD VSS"]
    for {set index 1} {$index <= $count} {incr index} {
        set input [expr {$index == 1 ? "A" : "n[expr {$index - 1}]"}]
        set output [expr {$index == $count ? "Y" : "n$index"}]
        lappend lines "XN$index $output $input VSS VSS sg13_hv_nmos w=0.40u l=0.45u" \
            "XP$index $output $input VDD VDD sg13_hv_pmos w=1.20u l=0.45u"
    }
    lappend lines .ends
    return [makeFile [join $lines \n] $name.spice]
}

test place-chain-of-20-stops-on-width {a chain of 20 inverters (40 devices) stops on its width after a stopped search} -body {
    place::run [netlist::load [chain_netlist 20] chain20]
} -returnCodes error -match glob -result "synth place: place: the cell is * sites wide with * breaks, over the 71 sites between two taps at the tap pitch, and the placement search stopped at its $default_steps-step limit"

test place-chain-of-100-ends {a chain of 100 inverters (200 devices) ends in Magic with the width message and no view} -body {
    set folder [synthtest::scratch chain100 [chain_netlist 100]]
    lassign [synthtest::synth $folder chain100] code output
    set message ""
    regexp -line {^synth chain100: .*$} $output message
    list $code [string match "synth chain100: place: the cell is * sites wide with * breaks, over the 71 sites between two taps at the tap pitch, and the placement search stopped at its $default_steps-step limit" $message] \
        [glob -nocomplain [file join $folder build * chain100.*]]
} -result {1 1 {}}

# Search step limit
# The first complete order of N columns is reached on step N + 1, one step
# for the empty order and one for each column added.
test place-step-limit-at-first-order-places {oai21 places with the step limit at the four steps its first complete order takes} -body {
    dict size [dict get [place_with_limit oai21 4] slots]
} -result 3

test place-step-limit-one-short-stops {oai21 stops with the step limit one under its first complete order, naming the limit} -body {
    place_with_limit oai21 3
} -returnCodes error -result {synth place: place: no column order found within 3 steps}

# A stopped search still places, and says so. The buffer's search is complete in
# 51 steps, so a limit of 51 lets it finish and a limit of 50 stops it.
test place-search-complete-at-its-steps {the buffer's search with the limit at the 51 steps it needs is complete} -body {
    set placement [place_built evt_buf_1 51]
    list [dict get $placement search_steps] [dict get $placement search_stopped] [place::outcome $placement]
} -result {51 0 {placement search complete in 51 steps}}

test place-search-one-step-short-stopped {the buffer's search with the limit one under its needs stops, places and says so} -body {
    set placement [place_built evt_buf_1 50]
    list [dict get $placement search_steps] [dict get $placement search_stopped] \
        [dict get $placement width_sites] [place::outcome $placement]
} -result {50 1 8 {placement search stopped at its 50-step limit}}

test place-step-limit-restored {the step limit is back to its default after the tests} -body {
    set place::step_limit
} -result $default_steps

cleanupTests
