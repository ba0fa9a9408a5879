# Painting the placed and routed cell into Magic

namespace eval draw {
    variable painted {}

    # Least-area rules and their types
    variable area_rules {
        M1.d {metal1}
        M2.d {metal2}
        Act.d {hvndiff hvpdiff hvnsd hvpsd hvndc hvpdc hvnsc hvpsc}
    }
}

proc draw::fail {message} {
    synth::fail draw $message
}

proc draw::need {names condition message} {
    uplevel 1 [list synth::need draw $names $condition $message]
}

proc draw::rect {type x1 y1 x2 y2} {
    variable painted
    box values [row::um $x1] [row::um $y1] [row::um $x2] [row::um $y2]
    paint $type
    lappend painted [list $type $x1 $y1 $x2 $y2]
}

# Pieces joined by overlap or a shared edge
proc draw::pieces {rects} {
    set count [llength $rects]
    for {set index 0} {$index < $count} {incr index} {
        set parent($index) $index
    }
    for {set a 0} {$a < $count} {incr a} {
        lassign [lindex $rects $a] ax1 ay1 ax2 ay2
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            lassign [lindex $rects $b] bx1 by1 bx2 by2
            set across [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set up [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$across >= 0 && $up >= 0 && $across + $up > 0} {
                set parent([synth::find_root parent $a]) [synth::find_root parent $b]
            }
        }
    }
    set pieces {}
    for {set index 0} {$index < $count} {incr index} {
        dict lappend pieces [synth::find_root parent $index] [lindex $rects $index]
    }
    return [dict values $pieces]
}

# Union area of rectangles
proc draw::union_area {rects} {
    set edges {}
    foreach rect $rects {
        lappend edges [lindex $rect 0] [lindex $rect 2]
    }
    set edges [lsort -integer -unique $edges]
    set area 0
    foreach left [lrange $edges 0 end-1] right [lrange $edges 1 end] {
        set spans {}
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$x1 <= $left && $x2 >= $right && $y2 > $y1} {
                lappend spans [list $y1 $y2]
            }
        }
        set covered 0
        set top ""
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span y1 y2
            if {$top eq "" || $y1 > $top} {
                incr covered [expr {$y2 - $y1}]
                set top $y2
            } elseif {$y2 > $top} {
                incr covered [expr {$y2 - $top}]
                set top $y2
            }
        }
        incr area [expr {($right - $left) * $covered}]
    }
    return $area
}

# Least area of every piece
proc draw::check_areas {} {
    variable painted
    variable area_rules
    dict for {name types} $area_rules {
        set rects {}
        foreach shape $painted {
            if {[lindex $shape 0] in $types} {
                lappend rects [lrange $shape 1 end]
            }
        }
        set least [rules::get $name]
        foreach piece [pieces $rects] {
            set area [union_area $piece]
            lassign [lindex $piece 0] x y
            need [list $name] {$area >= $least} \
                "the [lindex $types 0] piece at ([row::um $x], [row::um $y]) is $area nm2, under $name ($least nm2)"
        }
    }
}

proc draw::x {slot} {
    return [expr {$slot * [row::get site_width]}]
}

proc draw::y {track} {
    return [expr {$track * [row::get track_pitch]}]
}

# Pass every coordinate as a word of its own. Magic saves a hint given as one string
# without its values, and a reloaded .mag then grows the layer round each device again.
proc draw::mask_hints {name coordinates} {
    property $name {*}[lmap value $coordinates {row::um $value}]
}

# Rails, bands and LEF properties
proc draw::frame {width_sites class {psd_band 1}} {
    set width [expr {$width_sites * [row::get site_width]}]
    set height [row::get row_height]
    set half [expr {[row::get rail_width] / 2}]

    # Rails
    rect metal1 0 [expr {-$half}] $width $half
    rect metal1 0 [expr {$height - $half}] $width [expr {$height + $half}]

    # Bands
    rect nwell 0 [row::get nwell_bottom] $width [row::get nwell_top]
    mask_hints MASKHINTS_THKOX [list 0 0 $width $height]
    if {$psd_band} {
        mask_hints MASKHINTS_PSD [list 0 [row::get psd_bottom] $width $height]
    }

    # Outline and LEF
    property FIXED_BBOX "0 0 [row::um $width] [row::um $height]"
    property LEFclass $class
    property LEFsite evt_hv_site
    property LEFsymmetry "X Y"
    return $width
}

# Diffusion band of a row
proc draw::band {row width} {
    if {$row eq "n"} {
        set top [row::get nmos_top]
        return [list [expr {$top - $width}] $top]
    }
    set bottom [row::get pmos_bottom]
    return [list $bottom [expr {$bottom + $width}]]
}

proc draw::diffusion_type {row} {
    return [expr {$row eq "n" ? "hvndiff" : "hvpdiff"}]
}

proc draw::contact_type {row} {
    return [expr {$row eq "n" ? "hvndc" : "hvpdc"}]
}

# Contact centre, Cnt.f from a gate
proc draw::contact_x {region slot} {
    set offset [row::get contact_offset]
    set slots [dict get $region slots]
    if {$slot == [lindex $slots 0] && [dict get $region left] ne ""} {
        return [expr {[x $slot] - $offset}]
    }
    if {$slot == [lindex $slots end] && [dict get $region right] ne ""} {
        return [expr {[x $slot] + $offset}]
    }
    return [x $slot]
}

# Diffusion regions
proc draw::regions {placement} {
    set half_length [expr {[rules::get Gat.a3] / 2}]
    set poly_space [rules::get Gat.d]
    set reach [expr {[rules::get Cnt.a] / 2 + [rules::get Cnt.c]}]
    foreach region [dict get $placement regions] {
        set row [dict get $region row]
        set type [diffusion_type $row]
        set slots [dict get $region slots]
        set first [lindex $slots 0]
        set last [lindex $slots end]
        set left_width [dict get $region left_w]
        set right_width [dict get $region right_w]
        set height [dict get $region height]

        # Left and right edges
        if {[dict get $region left] ne ""} {
            set x1 [expr {[x [dict get $region left]] + $half_length}]
        } else {
            set x1 [expr {[contact_x $region $first] - $reach}]
        }
        if {[dict get $region right] ne ""} {
            set x2 [expr {[x [dict get $region right]] - $half_length}]
        } else {
            set x2 [expr {[contact_x $region $last] + $reach}]
        }

        # Next to a narrower gate the region keeps that gate's width for Gat.d,
        # because the wider part must stay Gat.d from the poly.
        set inner1 $x1
        set inner2 $x2
        if {$left_width ne "" && $left_width < $height} {
            set inner1 [expr {$x1 + $poly_space}]
            lassign [band $row $left_width] y1 y2
            rect $type $x1 $y1 $inner1 $y2
        }
        if {$right_width ne "" && $right_width < $height} {
            set inner2 [expr {$x2 - $poly_space}]
            lassign [band $row $right_width] y1 y2
            rect $type $inner2 $y1 $x2 $y2
        }
        need {Gat.d Act.a} {$inner2 - $inner1 >= [rules::get Act.a]} \
            "the full-height part of the $row region at slot $first is under Act.a"
        lassign [band $row $height] y1 y2
        rect $type $inner1 $y1 $inner2 $y2
    }
}

# Gate poly and the diffusion under it
proc draw::gates {placement} {
    set half_length [expr {[rules::get Gat.a3] / 2}]
    set endcap [rules::get Gat.c]
    set poly_reach [expr {[rules::get Cnt.a] / 2 + [rules::get Cnd.d]}]
    set channel [row::get channel]
    dict for {slot column} [dict get $placement slots] {
        set gate_x [x $slot]
        set x1 [expr {$gate_x - $half_length}]
        set x2 [expr {$gate_x + $half_length}]
        set bottom [expr {[y [lindex $channel 0]] - $poly_reach}]
        set top [expr {[y [lindex $channel end]] + $poly_reach}]
        foreach row {n p} {
            set finger [dict get $column $row]
            if {$finger eq ""} {
                continue
            }
            lassign [band $row [dict get $finger w]] y1 y2
            rect [diffusion_type $row] $x1 $y1 $x2 $y2
            if {$row eq "n"} {
                set bottom [expr {$y1 - $endcap}]
            } else {
                set top [expr {$y2 + $endcap}]
            }
        }
        rect poly $x1 $bottom $x2 $top
    }
}

# Metal, contacts and vias
proc draw::wires {placement routing} {
    set half_wire [expr {[rules::get M1.a] / 2}]
    set cut [expr {[rules::get Cnt.a] / 2}]
    set cut_end [expr {$cut + [rules::get M1.c1]}]
    set via_half [expr {[row::get via] / 2}]
    set via_long [expr {[row::get via_pad_long] / 2}]
    set via_short [expr {[row::get via_pad_short] / 2}]
    set m2_half [expr {[row::get m2_width] / 2}]
    set m2_end [row::get m2_end]
    set regions [dict get $placement regions]

    dict for {net route} [dict get $routing routes] {
        lassign $route nodes edges contacts

        # Metal1 nodes
        foreach id [dict keys $nodes] {
            lassign [route::coordinates $id] layer slot track
            set centre_x [x $slot]
            set centre_y [y $track]
            if {$layer == 0} {
                rect metal1 [expr {$centre_x - $half_wire}] [expr {$centre_y - $half_wire}] \
                    [expr {$centre_x + $half_wire}] [expr {$centre_y + $half_wire}]
            }
        }

        # Wires and vias
        foreach edge $edges {
            lassign $edge a b
            lassign [route::coordinates $a] layer_a slot_a track_a
            lassign [route::coordinates $b] layer_b slot_b track_b
            set x1 [x [expr {min($slot_a, $slot_b)}]]
            set x2 [x [expr {max($slot_a, $slot_b)}]]
            set y1 [y [expr {min($track_a, $track_b)}]]
            set y2 [y [expr {max($track_a, $track_b)}]]
            if {$layer_a != $layer_b} {
                # Via1 with its pads
                rect metal1 [expr {$x1 - $via_long}] [expr {$y1 - $via_short}] [expr {$x1 + $via_long}] [expr {$y1 + $via_short}]
                rect metal2 [expr {$x1 - $m2_half}] [expr {$y1 - $m2_end}] [expr {$x1 + $m2_half}] [expr {$y1 + $m2_end}]
                rect via1 [expr {$x1 - $via_half}] [expr {$y1 - $via_half}] [expr {$x1 + $via_half}] [expr {$y1 + $via_half}]
            } elseif {$layer_a == 0} {
                rect metal1 [expr {$x1 - $half_wire}] [expr {$y1 - $half_wire}] [expr {$x2 + $half_wire}] [expr {$y2 + $half_wire}]
                if {$slot_a == $slot_b && [dict exists $contacts $a] && [dict exists $contacts $b]
                        && [lindex [dict get $contacts $a] 0] eq "region"} {
                    # Strap over a contact column, at the contacts' x
                    set centre_x [contact_x [lindex $regions [lindex [dict get $contacts $a] 1]] $slot_a]
                    rect metal1 [expr {$centre_x - $cut}] [expr {$y1 - $cut_end}] [expr {$centre_x + $cut}] [expr {$y2 + $cut_end}]
                }
            } else {
                rect metal2 [expr {$x1 - $m2_half}] [expr {$y1 - $m2_half}] [expr {$x2 + $m2_half}] [expr {$y2 + $m2_half}]
            }
        }

        # Poly and diffusion contacts
        dict for {id where} $contacts {
            lassign [route::coordinates $id] layer slot track
            set centre_y [y $track]
            lassign $where kind index
            if {$kind eq "gate"} {
                set centre_x [x $slot]
                rect pc [expr {$centre_x - $cut}] [expr {$centre_y - $cut}] [expr {$centre_x + $cut}] [expr {$centre_y + $cut}]
                rect metal1 [expr {$centre_x - $cut_end}] [expr {$centre_y - $cut}] [expr {$centre_x + $cut_end}] [expr {$centre_y + $cut}]
            } else {
                set region [lindex $regions $index]
                set centre_x [contact_x $region $slot]
                rect [contact_type [dict get $region row]] [expr {$centre_x - $cut}] [expr {$centre_y - $cut}] [expr {$centre_x + $cut}] [expr {$centre_y + $cut}]
                rect metal1 [expr {$centre_x - $cut}] [expr {$centre_y - $cut_end}] [expr {$centre_x + $cut}] [expr {$centre_y + $cut_end}]
            }
        }
    }
}

# Tap cell ties
proc draw::ties {width} {
    set inset [rules::get NW.e1]
    set cut [expr {[rules::get Cnt.a] / 2}]
    set reach [expr {$cut + [rules::get Cnt.c]}]
    set cut_end [expr {$cut + [rules::get M1.c1]}]
    set half_wire [expr {[rules::get M1.a] / 2}]
    set height [row::get row_height]
    set x1 $inset
    set x2 [expr {$width - $inset}]
    set middle [expr {[row::get site_width] * round(($x1 + $x2) / 2.0 / [row::get site_width])}]
    need {NW.e1 Cnt.a Cnt.c} {$middle - $reach >= $x1 && $middle + $reach <= $x2} \
        "tap is too narrow for a tie contact NW.e1 inside its edges"

    set hints {}
    foreach row {p n} type {hvnsd hvpsd} contact {hvnsc hvpsc} rail {VDD VSS} {
        # Tie and its contacts
        if {$row eq "n"} {
            set y1 [row::get substrate_tie_bottom]
            set y2 [row::get nmos_top]
        } else {
            set y1 [row::get pmos_bottom]
            set y2 [row::get well_tie_top]
        }
        rect $type $x1 $y1 $x2 $y2
        set tracks [row::tracks_within $y1 $y2 $reach]
        need {Cnt.a Cnt.c} {[llength $tracks] > 0} "no contact fits the $rail tie"
        foreach track $tracks {
            set contact_y [y $track]
            rect $contact [expr {$middle - $cut}] [expr {$contact_y - $cut}] [expr {$middle + $cut}] [expr {$contact_y + $cut}]
            rect metal1 [expr {$middle - $cut}] [expr {$contact_y - $cut_end}] [expr {$middle + $cut}] [expr {$contact_y + $cut_end}]
        }

        # Strap to the rail
        if {$rail eq "VDD"} {
            set from [y [lindex $tracks 0]]
            set to $height
        } else {
            set from 0
            set to [y [lindex $tracks end]]
        }
        rect metal1 [expr {$middle - $half_wire}] $from [expr {$middle + $half_wire}] $to

        if {$row eq "n"} {
            # pSD over the substrate tie
            set grow [rules::get pSD.c1]
            set implant [expr {($x2 - $x1 + 2 * $grow) * ($y2 - $y1 + 2 * $grow)}]
            need {pSD.k pSD.c1} {$implant >= [rules::get pSD.k]} "the substrate tie's pSD ($implant nm2) is under pSD.k"
            lappend hints [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
        } else {
            # pSD band round the well tie
            set clear [rules::get pSD.d1]
            set band_bottom [row::get psd_bottom]
            need {pSD.a pSD.d1 NW.e1} {$height - $y2 - $clear >= [rules::get pSD.a]} \
                "the pSD band above the well tie is under pSD.a"
            need {pSD.a pSD.d1} {$y1 - $clear - $band_bottom >= [rules::get pSD.a]} \
                "the pSD band below the well tie is under pSD.a"
            need {pSD.b pSD.d1 NW.e1} {$x2 - $x1 + 2 * $clear >= [rules::get pSD.b]} \
                "the pSD band's opening round the well tie is under pSD.b"
            lappend hints 0 $band_bottom [expr {$x1 - $clear}] $height \
                [expr {$x2 + $clear}] $band_bottom $width $height \
                0 [expr {$y2 + $clear}] $width $height \
                0 $band_bottom $width [expr {$y1 - $clear}]
        }
    }
    mask_hints MASKHINTS_PSD $hints
}

# Port labels in .subckt order
proc draw::ports {netlist routing width} {
    set height [row::get row_height]
    set half [expr {[row::get rail_width] / 2}]
    set half_wire [expr {[rules::get M1.a] / 2}]
    set drains {}
    foreach device [dict get $netlist devices] {
        dict set drains [dict get $device drain] 1
        dict set drains [dict get $device source] 1
    }
    set index 0
    foreach port [dict get $netlist ports] {
        incr index
        switch -- $port {
            VDD {
                box values 0 [row::um [expr {$height - $half}]] [row::um $width] [row::um [expr {$height + $half}]]
                set class inout
                set use power
            }
            VSS {
                box values 0 [row::um [expr {-$half}]] [row::um $width] [row::um $half]
                set class inout
                set use ground
            }
            default {
                set id [dict get $routing pins $port]
                lassign [route::coordinates $id] layer slot track
                set centre_x [x $slot]
                set centre_y [y $track]
                box values [row::um [expr {$centre_x - $half_wire}]] [row::um [expr {$centre_y - $half_wire}]] \
                    [row::um [expr {$centre_x + $half_wire}]] [row::um [expr {$centre_y + $half_wire}]]
                set class [expr {[dict exists $drains $port] ? "output" : "input"}]
                set use signal
            }
        }
        label $port c metal1
        port make $index
        port class $class
        port use $use
    }
}
