# Row template, in nm from the cell's bottom-left corner

namespace eval row {
    variable numbers {
        site_width      480
        row_height      4200
        track_pitch     420
        rail_width      440
        nmos_top        990
        pmos_bottom     2370
        nwell_bottom    1680
        nwell_past_top  280
        psd_bottom      1680
        max_fingers     4
        tap_pitch       36000
    }
    variable template
}

proc row::fail {message} {
    synth::fail row $message
}

proc row::need {names condition message} {
    uplevel 1 [list synth::need row $names $condition $message]
}

# Template checks and derived numbers
proc row::load {} {
    variable numbers
    variable template
    dict with numbers {}
    foreach name {Act.a Act.b Act.c Gat.a3 Gat.a4 Gat.b Gat.b1 Gat.c Cnt.a Cnt.b Cnt.c Cnt.e Cnt.f Cnd.d
                  M1.a M1.b M1.c1 M1.e M2.a M2.b NW.a NW.b NW.c1 NW.d1 NW.e1 NW.f1
                  pSD.a pSD.b pSD.c pSD.c1 pSD.d pSD.i1 pSD.j1 TGO.a TGO.c TGO.f LU.a LU.b grid} {
        set rule($name) [rules::get $name]
    }
    set via [rules::get {V1.a + 2 * M2.c}]
    set via_space [rules::get {V1.b - 2 * M2.c}]
    set via_m1_end [rules::get {V1.c1 - M2.c}]
    set via_m1_side [rules::get {V1.c - M2.c}]
    set via_m2_end [rules::get {M2.c1 - M2.c}]
    set via_rules [list {V1.a + 2 * M2.c} {V1.c1 - M2.c} {V1.c - M2.c}]
    set length $rule(Gat.a3)

    # Numbers on the grid
    foreach name {site_width row_height track_pitch rail_width nmos_top pmos_bottom nwell_bottom
                  nwell_past_top psd_bottom tap_pitch} {
        need grid {[set $name] % $rule(grid) == 0} "$name [set $name] is off the $rule(grid) nm grid"
    }

    # Metal pads around a node
    set contact_pad_long [expr {$rule(Cnt.a) + 2 * $rule(M1.c1)}]
    set via_pad_long [expr {$via + 2 * $via_m1_end}]
    set via_pad_short [expr {$via + 2 * $via_m1_side}]
    set m2_width [expr {$via + 2 * $via_m1_side}]
    set m2_end [expr {$via / 2 + $via_m2_end}]

    # Gates
    need {Gat.a3 Gat.a4} {$length >= $rule(Gat.a4)} \
        "gates drawn at Gat.a3 ($length) are under the PMOS minimum Gat.a4 ($rule(Gat.a4))"
    need {Gat.a3 Cnt.a Cnd.d} {$length >= $rule(Cnt.a) + 2 * $rule(Cnd.d)} \
        "a gate $length wide can't enclose a poly contact"

    # Row height and horizontal pitch
    need {} {$row_height % $track_pitch == 0} "row height $row_height is not a multiple of the track pitch $track_pitch"
    need {} {$row_height <= 6300} "row height $row_height is over 6300"
    need [concat M1.b $via_rules] {$site_width >= $via_pad_long + $rule(M1.b)} \
        "site width $site_width is under a Via1 pad ($via_pad_long) plus M1.b ($rule(M1.b))"
    need [concat M1.b Cnt.a M1.c1 $via_rules] {$site_width >= $contact_pad_long / 2 + $via_pad_long / 2 + $rule(M1.b)} \
        "site width $site_width is under a contact pad and a Via1 pad plus M1.b"
    need [concat M2.b $via_rules] {$site_width >= $m2_width + $rule(M2.b)} "site width $site_width is under the Metal2 pitch"
    need {Cnt.a Cnt.b} {$site_width - $rule(Cnt.a) >= $rule(Cnt.b)} "contacts one site apart break Cnt.b"
    need {Gat.a3 Gat.b1} {2 * $site_width - $length >= $rule(Gat.b1)} "gates two sites apart break Gat.b1"
    need {Gat.a3 Cnt.a Cnt.f} {2 * $site_width - $length >= 2 * $rule(Cnt.f) + $rule(Cnt.a)} \
        "no room for a contact between two gates"
    set contact_offset [expr {$site_width - $length / 2 - $rule(Cnt.f) - $rule(Cnt.a) / 2}]
    need {Gat.a3 Cnt.a Cnt.f} {$contact_offset >= 0 && $contact_offset <= $rule(Cnt.a) / 2} \
        "a contact at Cnt.f from its gate misses the node's wire"

    # Diffusion ends and breaks
    set reach [expr {$rule(Cnt.a) / 2 + $rule(Cnt.c)}]
    set extension [expr {$site_width - $contact_offset + $reach - $length / 2}]
    need {Act.c Gat.a3 Cnt.a Cnt.c Cnt.f} {$extension >= $rule(Act.c)} \
        "diffusion reaches $extension past its last gate, under Act.c"
    set break_space [expr {2 * $site_width + 2 * $contact_offset - 2 * $reach}]
    need {Act.b Gat.a3 Cnt.a Cnt.c Cnt.f} {$break_space >= $rule(Act.b)} \
        "diffusion on either side of a break is $break_space apart, under Act.b"

    # Vertical pitch
    need [concat M1.b $via_rules] {$track_pitch >= $via_pad_short + $rule(M1.b)} "track pitch under a Via1 pad plus M1.b"
    need [concat M1.b Cnt.a $via_rules] {$track_pitch >= ($rule(Cnt.a) + $via_pad_short) / 2 + $rule(M1.b)} \
        "track pitch under a contact pad and a Via1 pad plus M1.b"
    need {Cnt.a Cnt.b} {$track_pitch - $rule(Cnt.a) >= $rule(Cnt.b)} "contacts one track apart break Cnt.b"
    need {M1.a} {$rail_width >= $rule(M1.a)} "rail width $rail_width is under M1.a"
    set tracks [expr {$row_height / $track_pitch}]

    # Via1 and Metal2
    need {{V1.a + 2 * M2.c} {V1.b - 2 * M2.c}} {min($site_width, $track_pitch) - $via >= $via_space} \
        "Via1 on neighbouring nodes break V1.b"
    need [concat M2.a $via_rules] {$m2_width >= $rule(M2.a)} "Metal2 wire width $m2_width is under M2.a"
    need {M2.b {V1.a + 2 * M2.c} {M2.c1 - M2.c}} {2 * $track_pitch - 2 * $m2_end >= $rule(M2.b)} \
        "Metal2 ends two tracks apart break M2.b"

    # Rail-only tracks (M1.e)
    set rail_only {}
    for {set track 1} {$track < $tracks} {incr track} {
        set y [expr {$track * $track_pitch}]
        set gap [expr {min($y, $row_height - $y) - $rail_width / 2 - $contact_pad_long / 2}]
        if {$gap < $rule(M1.e)} {
            dict set rail_only $track [expr {$y < $row_height / 2 ? "VSS" : "VDD"}]
        }
    }

    # Diffusion windows
    set nmos_node [expr {$nmos_top - $reach}]
    set pmos_node [expr {$pmos_bottom + $reach}]
    need {Cnt.a Cnt.c} {$nmos_node % $track_pitch == 0} "NMOS top $nmos_top puts its first contact off a track"
    need {Cnt.a Cnt.c} {$pmos_node % $track_pitch == 0} "PMOS bottom $pmos_bottom puts its first contact off a track"
    foreach row {n p} node [list $nmos_node $pmos_node] {
        need {M1.e Cnt.a M1.c1} {![dict exists $rail_only [expr {$node / $track_pitch}]]} \
            "the first contact track of the $row window is kept for a rail by M1.e"
    }
    need {NW.c1 NW.d1} {$pmos_bottom - $nmos_top >= $rule(NW.c1) + $rule(NW.d1)} "NMOS and PMOS windows closer than NW.c1 + NW.d1"
    need {NW.d1} {$nwell_bottom - $nmos_top >= $rule(NW.d1)} "NWell edge closer than NW.d1 to the NMOS window"
    need {NW.c1} {$pmos_bottom - $nwell_bottom >= $rule(NW.c1)} "NWell edge closer than NW.c1 to the PMOS window"
    need {pSD.j1 pSD.d} {$psd_bottom - $nmos_top >= max($rule(pSD.j1), $rule(pSD.d))} "pSD edge too near the NMOS window"
    need {pSD.i1 pSD.c} {$pmos_bottom - $psd_bottom >= max($rule(pSD.i1), $rule(pSD.c))} "pSD edge too near the PMOS window"
    set nmos_floor [expr {max($rule(TGO.a), $rule(TGO.c), $rule(Gat.c) + $rule(Gat.b) / 2)}]
    set pmos_ceiling [expr {min($row_height - $rule(TGO.a), $row_height - $rule(TGO.c),
        $row_height + $nwell_past_top - $rule(NW.c1), $row_height - $rule(Gat.c) - $rule(Gat.b) / 2)}]
    set nmos_max [expr {$nmos_top - $nmos_floor}]
    set pmos_max [expr {$pmos_ceiling - $pmos_bottom}]
    set min_width [expr {$rule(Cnt.a) + 2 * $rule(Cnt.c)}]
    need {Act.a Cnt.a Cnt.c} {$min_width >= $rule(Act.a)} "the narrowest finger ($min_width) is under Act.a"
    need {TGO.a TGO.c Gat.b Gat.c Cnt.a Cnt.c} {$nmos_max >= $min_width} "NMOS window holds no contact"
    need {TGO.a TGO.c NW.c1 Gat.b Gat.c Cnt.a Cnt.c} {$pmos_max >= $min_width} "PMOS window holds no contact"

    # NWell, pSD and ThickGateOx bands
    set nwell_top [expr {$row_height + $nwell_past_top}]
    need {NW.a} {$nwell_top - $nwell_bottom >= $rule(NW.a)} "the NWell band is under NW.a"
    need {NW.b} {2 * $nwell_bottom >= $rule(NW.b)} "NWell bands across a VSS rail break NW.b"
    need {pSD.a} {$row_height - $psd_bottom >= $rule(pSD.a)} "the pSD band is under pSD.a"
    need {pSD.b} {2 * $psd_bottom >= $rule(pSD.b)} "pSD bands across a VSS rail break pSD.b"
    need {TGO.f} {$row_height >= $rule(TGO.f)} "the ThickGateOx band is under TGO.f"

    # Tap ties
    set substrate_tie_bottom $rule(TGO.a)
    set well_tie_top [expr {min($row_height - $rule(TGO.a), $nwell_top - $rule(NW.e1))}]
    need {TGO.a NW.e1 Cnt.a Cnt.c} {$well_tie_top - $pmos_bottom >= $min_width} "the well tie holds no contact"
    need {NW.e1} {$pmos_bottom - $nwell_bottom >= $rule(NW.e1)} "NWell edge closer than NW.e1 to the well tie"
    need {NW.f1} {$nwell_bottom - $nmos_top >= $rule(NW.f1)} "NWell edge closer than NW.f1 to the substrate tie"
    need {TGO.a pSD.b pSD.c1} {2 * ($substrate_tie_bottom - $rule(pSD.c1)) >= $rule(pSD.b)} \
        "substrate tie implants across a VSS rail break pSD.b"
    need {pSD.b pSD.c1} {$psd_bottom - $nmos_top - $rule(pSD.c1) >= $rule(pSD.b)} \
        "the substrate tie's implant is under pSD.b from the band"

    # Tap width and pitch
    set tap_sites [expr {(2 * $rule(NW.e1) + $min_width + $site_width - 1) / $site_width}]
    set tap_width [expr {$tap_sites * $site_width}]
    need {NW.e1 TGO.a} {$rule(NW.e1) >= $rule(TGO.a)} "a tie NW.e1 inside a row end is under TGO.a from it"
    need {TGO.f NW.e1 Cnt.a Cnt.c} {$tap_width >= $rule(TGO.f)} "a tap at a row end is under TGO.f"
    need {} {$tap_pitch % $site_width == 0} "tap pitch $tap_pitch is not a whole number of sites"
    set farthest [expr {($tap_pitch - $tap_width + 2 * $rule(NW.e1)) / 2}]
    need {LU.a LU.b NW.e1 Cnt.a Cnt.c} {$farthest <= min($rule(LU.a), $rule(LU.b))} \
        "taps $tap_pitch apart leave diffusion $farthest from a tie, over LU.a or LU.b"

    # Poly contact tracks
    set channel [tracks_within $nmos_top $pmos_bottom [expr {$rule(Cnt.a) / 2 + $rule(Cnt.e)}]]
    need {Cnt.a Cnt.e} {[llength $channel] > 0} "no channel track for poly contacts"

    # Template
    set template [dict merge $numbers [dict create \
        tracks $tracks rail_only $rail_only channel $channel \
        nmos_max $nmos_max pmos_max $pmos_max min_width $min_width \
        contact_offset $contact_offset contact_pad_long $contact_pad_long \
        via $via via_pad_long $via_pad_long via_pad_short $via_pad_short \
        m2_width $m2_width m2_end $m2_end nwell_top $nwell_top \
        substrate_tie_bottom $substrate_tie_bottom well_tie_top $well_tie_top tap_sites $tap_sites]]
    return $template
}

# Interior tracks with a contact inside bottom and top
proc row::tracks_within {bottom top reach} {
    variable numbers
    set pitch [dict get $numbers track_pitch]
    set result {}
    for {set track 1} {$track < [dict get $numbers row_height] / $pitch} {incr track} {
        set y [expr {$track * $pitch}]
        if {$y - $reach >= $bottom && $y + $reach <= $top} {
            lappend result $track
        }
    }
    return $result
}

proc row::get {name} {
    variable template
    return [dict get $template $name]
}

proc row::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc row::write_site {path} {
    variable template
    set channel [open $path w]
    puts $channel "# Generated by synth/row.tcl from the row template."
    puts $channel "VERSION 5.8 ;"
    puts $channel "SITE evt_hv_site"
    puts $channel "  CLASS CORE ;"
    puts $channel "  SYMMETRY Y ;"
    puts $channel "  SIZE [um [dict get $template site_width]] BY [um [dict get $template row_height]] ;"
    puts $channel "END evt_hv_site"
    puts $channel "END LIBRARY"
    close $channel
}
