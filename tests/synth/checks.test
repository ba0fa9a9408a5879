# Checks against the rules, on drawings made without Magic

source [file join [file dirname [file normalize [info script]]] common.tcl]

set built_cells {evt_inv_1 evt_tap evt_fill_1 evt_fill_2 evt_fill_4 evt_ema_1 evt_ama2_1}

# The drawing stages in a child interpreter, with Magic's commands stubbed.
# Mask hints are kept, because they carry the pSD and ThickGateOx bands.
proc drawing_interp {} {
    set child [interp create]
    $child eval [list set root $synthtest::root]
    $child eval [list set tech $synthtest::tech]
    $child eval {
        foreach stage {cell rules row netlist place route draw} {
            source [file join $root synth $stage.tcl]
        }
        foreach command {box paint label port} {
            proc $command args {}
        }
        proc property {name args} {
            lappend ::properties $name $args
        }

        # Draw one cell with some rule values and template numbers changed
        proc draw_with {cell {rule_values {}} {numbers {}}} {
            set synth::cell $cell
            rules::load $::tech [rules::kit_json]
            dict for {name value} $rule_values {
                dict set rules::values $name $value
            }
            set kept $row::numbers
            set row::numbers [dict merge $kept $numbers]
            set draw::painted {}
            set ::properties {}
            try {
                row::load
                synth::draw_cell $::root $cell
            } finally {
                set row::numbers $kept
            }
            return [list $draw::painted $::properties]
        }
    }
    return $child
}

set child [drawing_interp]

# What the stages compare
test checks-every-source-rule-compared {drawing every built cell compares it with every rule of the source table} -body {
    set drawn {}
    foreach cell $built_cells {
        dict set drawn $cell [$child eval [list draw_with $cell]]
    }
    set checked [$child eval {set synth::checked}]
    set missing {}
    foreach {name where} [$child eval {set rules::source}] {
        if {![dict exists $checked $name]} {
            lappend missing $name
        }
    }
    set unknown {}
    foreach name [dict keys $checked] {
        if {![dict exists [$child eval {set rules::source}] $name]} {
            lappend unknown $name
        }
    }
    list missing $missing unknown $unknown
} -result {missing {} unknown {}}

# The first review's fault draw: TGO.c lowered from 0.34 to 0.31 um
test checks-tgo-c-lowered-draws-the-same {with TGO.c 30 nm lower every built cell is drawn exactly as before} -body {
    set moved {}
    foreach cell $built_cells {
        if {[$child eval [list draw_with $cell {TGO.c 310}]] ne [dict get $drawn $cell]} {
            lappend moved $cell
        }
    }
    return $moved
} -result {}

proc tie_rects {drawing type} {
    lmap shape [lindex $drawing 0] {
        expr {[lindex $shape 0] eq $type ? [lrange $shape 1 end] : [continue]}
    }
}

test checks-substrate-tie-at-tgo-a {the tap's substrate tie stands TGO.a above the bottom edge, with a contact on track 1} -body {
    set tap [dict get $drawn evt_tap]
    list [lindex [tie_rects $tap hvpsd] 0 1] [llength [tie_rects $tap hvpsc]]
} -result {270 2}

test checks-substrate-tie-follows-tgo-a {raising TGO.a by 5 nm lifts the tie and drops the track 1 contact} -body {
    set tap [$child eval {draw_with evt_tap {TGO.a 275}}]
    list [lindex [tie_rects $tap hvpsd] 0 1] [llength [tie_rects $tap hvpsc]]
} -result {275 1}

# Areas
test checks-union-area-counts-overlap-once {two overlapping rectangles cover their union, in either order} -body {
    set a {0 0 100 50}
    set b {50 0 150 100}
    list [$child eval [list draw::union_area [list $a $b]]] [$child eval [list draw::union_area [list $b $a]]]
} -result {12500 12500}

test checks-pieces-join-on-edges-only {rectangles sharing an edge join, rectangles meeting at a corner do not} -body {
    $child eval {
        list [llength [draw::pieces {{0 0 10 10} {10 0 20 10}}]] [llength [draw::pieces {{0 0 10 10} {10 10 20 20}}]]
    }
} -result {1 2}

# Two Via1 one track apart on Metal2, as draw::wires draws them
proc two_via_piece {child} {
    $child eval {
        set synth::cell two_vias
        rules::load $::tech [rules::kit_json]
        row::load
        set route::columns 3
        set route::tracks [row::get tracks]
        set ids [list [route::node 0 1 4] [route::node 1 1 4] [route::node 1 1 5] [route::node 0 1 5]]
        set nodes {}
        foreach id $ids {
            dict set nodes $id 1
        }
        set edges [list [lrange $ids 0 1] [lrange $ids 1 2] [lrange $ids 2 3]]
        set draw::painted {}
        draw::wires {regions {}} [dict create routes [dict create X [list $nodes $edges {}]]]
        set metal2 {}
        foreach shape $draw::painted {
            if {[lindex $shape 0] eq "metal2"} {
                lappend metal2 [lrange $shape 1 end]
            }
        }
        list [llength [draw::pieces $metal2]] [draw::union_area $metal2]
    }
}

test checks-two-via-metal2-area {a Metal2 piece with two vias one track apart is the Metal2 width times a pitch and two ends} -body {
    lassign [two_via_piece $child] pieces area
    set hand [$child eval {expr {[row::get m2_width] * ([row::get track_pitch] + 2 * [row::get m2_end])}}]
    list $pieces $area [expr {$area == $hand}]
} -result {1 149100 1}

proc metal2_check {child least} {
    two_via_piece $child
    $child eval [list dict set rules::values M2.d $least]
    $child eval {
        set kept $draw::area_rules
        set draw::area_rules {M2.d metal2}
        try {
            draw::check_areas
        } finally {
            set draw::area_rules $kept
        }
    }
}

test checks-metal2-area-at-limit {the two-via piece passes M2.d at its own area} -body {
    metal2_check $child 149100
} -result {}

test checks-metal2-area-past-limit {the two-via piece stops 5 nm2 past its own area, naming M2.d} -body {
    metal2_check $child 149105
} -returnCodes error -match glob -result {synth two_vias: draw: the metal2 piece at * is 149100 nm2, under M2.d (149105 nm2) (M2.d)}

# The least pieces of the built cells
proc least_area {drawing types} {
    set rects {}
    foreach shape [lindex $drawing 0] {
        if {[lindex $shape 0] in $types} {
            lappend rects [lrange $shape 1 end]
        }
    }
    set areas [lmap piece [$::child eval [list draw::pieces $rects]] {$::child eval [list draw::union_area $piece]}]
    return [lindex [lsort -integer $areas] 0]
}

foreach {name types cell} {
    M1.d metal1 evt_inv_1
    Act.d {hvndiff hvpdiff hvnsd hvpsd hvndc hvpdc hvnsc hvpsc} evt_inv_1
} {
    set least [least_area [dict get $drawn $cell] $types]
    test checks-$name-at-limit "$cell draws with $name at its least piece ($least nm2)" -body {
        $child eval [list draw_with $cell [list $name $least]]
        return drawn
    } -result drawn
    test checks-$name-past-limit "$cell stops with $name 5 nm2 over its least piece" -body {
        $child eval [list draw_with $cell [list $name [expr {$least + 5}]]]
    } -returnCodes error -match glob -result "synth $cell: draw: * is $least nm2, under $name *"
}

# Region notch: a gate narrower than its region keeps the wide part Gat.d away
set notch_root [makeDirectory notch_root]
file mkdir [file join $notch_root cells]
file copy -force [synthtest::case notch.spice] [file join $notch_root cells notch.spice]

test checks-notch-at-limit {a NAND2 with 0.40 and 0.65 um NMOS draws with Gat.d at 360 nm} -body {
    $child eval [list set root $notch_root]
    $child eval {draw_with notch {Gat.d 360}}
    return drawn
} -cleanup {
    $child eval [list set root $synthtest::root]
} -result drawn

test checks-notch-past-limit {the same NAND2 stops with Gat.d at 365 nm, naming Gat.d and Act.a} -body {
    $child eval [list set root $notch_root]
    $child eval {draw_with notch {Gat.d 365}}
} -cleanup {
    $child eval [list set root $synthtest::root]
} -returnCodes error -match glob -result {synth notch: draw: the full-height part of the n region at slot * is under Act.a (Gat.d, Act.a)}

# Tap: implants round the ties
test checks-tie-implant-at-pskd {the tap draws with pSD.k at its substrate tie's implant area} -body {
    $child eval {draw_with evt_tap {pSD.k 577200}}
    return drawn
} -result drawn

test checks-tie-implant-past-psdk {the tap stops with pSD.k 5 nm2 over that area} -body {
    $child eval {draw_with evt_tap {pSD.k 577205}}
} -returnCodes error -result {synth evt_tap: draw: the substrate tie's pSD (577200 nm2) is under pSD.k (pSD.k, pSD.c1)}

test checks-band-above-well-tie-at-psda {the tap draws with pSD.a at the band above its well tie (310 nm)} -body {
    $child eval {draw_with evt_tap {pSD.a 310}}
    return drawn
} -result drawn

test checks-band-above-well-tie-past-psda {the tap stops with pSD.a at 315 nm} -body {
    $child eval {draw_with evt_tap {pSD.a 315}}
} -returnCodes error -result {synth evt_tap: draw: the pSD band above the well tie is under pSD.a (pSD.a, pSD.d1, NW.e1)}

# A lower NWell top and a higher pSD edge leave the band below the well tie narrowest (370 nm)
test checks-band-below-well-tie-at-psda {with the NWell 200 nm past the top and pSD from 1.97 um, the tap draws with pSD.a at 370 nm} -body {
    $child eval {draw_with evt_tap {pSD.a 370} {nwell_past_top 200 psd_bottom 1970}}
    return drawn
} -result drawn

test checks-band-below-well-tie-past-psda {the same tap stops with pSD.a at 375 nm} -body {
    $child eval {draw_with evt_tap {pSD.a 375} {nwell_past_top 200 psd_bottom 1970}}
} -returnCodes error -result {synth evt_tap: draw: the pSD band below the well tie is under pSD.a (pSD.a, pSD.d1)}

# With NW.e1 and TGO.a at 690 nm the opening round the well tie (600 nm) is the narrowest pSD space,
# and the substrate tie's implant shrinks to 0.216 um2
test checks-well-tie-opening-at-psdb {the tap draws with pSD.b at the 600 nm opening} -body {
    $child eval {draw_with evt_tap {NW.e1 690 TGO.a 690 pSD.b 600 pSD.k 216000}}
    return drawn
} -result drawn

test checks-well-tie-opening-past-psdb {the same tap stops with pSD.b at 605 nm} -body {
    $child eval {draw_with evt_tap {NW.e1 690 TGO.a 690 pSD.b 605 pSD.k 216000}}
} -returnCodes error -result {synth evt_tap: draw: the pSD band's opening round the well tie is under pSD.b (pSD.b, pSD.d1, NW.e1)}

# A fifth site puts the tie contact on the site line right of the middle
test checks-tap-contact-at-limit {with NW.e1 at 810 nm the four-site tap draws its tie contact between the insets} -body {
    $child eval {draw_with evt_tap {NW.e1 810} {pmos_bottom 2790}}
    return drawn
} -result drawn

test checks-tap-contact-past-limit {with NW.e1 at 815 nm the tap grows to five sites and its contact leaves the inset} -body {
    $child eval {draw_with evt_tap {NW.e1 815} {pmos_bottom 2790}}
} -returnCodes error -result {synth evt_tap: draw: tap is too narrow for a tie contact NW.e1 inside its edges (NW.e1, Cnt.a, Cnt.c)}

interp delete $child
cleanupTests
