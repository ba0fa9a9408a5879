# Row template: the numbers fixed once for every cell, checked against the rules.
# Positions are in nm from the cell's bottom-left corner.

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
    }
    variable template
}

proc row::fail {message} {
    synth::fail row $message
}

proc row::need {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        fail $message
    }
}

# Check the numbers against the rules and derive the rest of the template
proc row::load {} {
    variable numbers
    variable template
    dict with numbers {}
    set r(L) [rules::get Gat.a3]
    foreach name {Gat.b Gat.b1 Gat.c Gat.d Cnt.a Cnt.c Cnt.e Cnt.f Cnd.d M1.a M1.b M1.c1 M1.e
                  NW.c1 NW.d1 NW.e1 NW.f1 pSD.i1 pSD.j1 pSD.c pSD.d TGO.a TGO.c M2.a M2.b} {
        set r($name) [rules::get $name]
    }
    set via [rules::get {V1.a + 2 * M2.c}]
    set via_m1_end [rules::get {V1.c1 - M2.c}]
    set via_m1_side [rules::get {V1.c - M2.c}]
    set via_m2_end [rules::get {M2.c1 - M2.c}]

    # Metal pads around a node
    set contact_pad_long [expr {$r(Cnt.a) + 2 * $r(M1.c1)}]
    set via_pad_long [expr {$via + 2 * $via_m1_end}]
    set via_pad_short [expr {$via + 2 * $via_m1_side}]
    set m2_width [expr {$via + 2 * $via_m1_side}]
    set m2_end [expr {$via / 2 + $via_m2_end}]

    # Horizontal pitch
    need {$row_height % $track_pitch == 0} "row height $row_height is not a multiple of the track pitch $track_pitch"
    need {$row_height <= 6300} "row height $row_height is over 6300"
    need {$site_width >= $via_pad_long + $r(M1.b)} \
        "site width $site_width is under a Via1 pad ($via_pad_long) plus M1.b ($r(M1.b))"
    need {$site_width >= $contact_pad_long / 2 + $via_pad_long / 2 + $r(M1.b)} \
        "site width $site_width is under a contact pad and a Via1 pad plus M1.b"
    need {$site_width >= $m2_width + $r(M2.b)} "site width $site_width is under the Metal2 pitch"
    need {2 * $site_width - $r(L) >= $r(Gat.b1)} "gates two sites apart break Gat.b1"
    need {2 * $site_width - $r(L) >= 2 * $r(Cnt.f) + $r(Cnt.a)} "no room for a contact between two gates"
    set contact_offset [expr {$site_width - $r(L) / 2 - $r(Cnt.f) - $r(Cnt.a) / 2}]
    need {$contact_offset >= 0 && $contact_offset <= ($r(Cnt.a) - $r(M1.a)) / 2 + $r(M1.a) / 2} \
        "a contact at Cnt.f from its gate misses the node's wire"

    # Vertical pitch
    need {$track_pitch >= $via_pad_short + $r(M1.b)} "track pitch under a Via1 pad plus M1.b"
    need {$track_pitch >= ($r(Cnt.a) + $via_pad_short) / 2 + $r(M1.b)} "track pitch under a contact pad and a Via1 pad plus M1.b"
    need {$rail_width >= $r(M1.a)} "rail width $rail_width is under M1.a"
    set tracks [expr {$row_height / $track_pitch}]

    # Tracks next to a rail carry only that rail's net (M1.e)
    set rail_only {}
    for {set track 1} {$track < $tracks} {incr track} {
        set y [expr {$track * $track_pitch}]
        set gap [expr {min($y, $row_height - $y) - $rail_width / 2 - $contact_pad_long / 2}]
        if {$gap < $r(M1.e)} {
            dict set rail_only $track [expr {$y < $row_height / 2 ? "VSS" : "VDD"}]
        }
    }

    # Diffusion windows
    set nmos_node [expr {$nmos_top - $r(Cnt.c) - $r(Cnt.a) / 2}]
    set pmos_node [expr {$pmos_bottom + $r(Cnt.c) + $r(Cnt.a) / 2}]
    need {$nmos_node % $track_pitch == 0} "NMOS top $nmos_top puts its first contact off a track"
    need {$pmos_node % $track_pitch == 0} "PMOS bottom $pmos_bottom puts its first contact off a track"
    need {$pmos_bottom - $nmos_top >= $r(NW.c1) + $r(NW.d1)} "NMOS and PMOS windows closer than NW.c1 + NW.d1"
    need {$nwell_bottom - $nmos_top >= $r(NW.d1)} "NWell edge closer than NW.d1 to the NMOS window"
    need {$pmos_bottom - $nwell_bottom >= $r(NW.c1)} "NWell edge closer than NW.c1 to the PMOS window"
    need {$psd_bottom - $nmos_top >= max($r(pSD.j1), $r(pSD.d))} "pSD edge too near the NMOS window"
    need {$pmos_bottom - $psd_bottom >= max($r(pSD.i1), $r(pSD.c))} "pSD edge too near the PMOS window"
    set nmos_floor [expr {max($r(TGO.c), $r(Gat.c) + $r(Gat.b) / 2)}]
    set pmos_ceiling [expr {min($row_height - $r(TGO.c), $row_height + $nwell_past_top - $r(NW.c1),
                               $row_height - $r(Gat.c) - $r(Gat.b) / 2)}]
    set nmos_max [expr {$nmos_top - $nmos_floor}]
    set pmos_max [expr {$pmos_ceiling - $pmos_bottom}]
    set min_width [expr {$r(Cnt.a) + 2 * $r(Cnt.c)}]
    need {$nmos_max >= $min_width} "NMOS window holds no contact"
    need {$pmos_max >= $min_width} "PMOS window holds no contact"

    # Channel tracks where a poly contact keeps Cnt.e from both windows
    set channel [tracks_within $nmos_top $pmos_bottom [expr {$r(Cnt.a) / 2 + $r(Cnt.e)}]]
    need {[llength $channel] > 0} "no channel track for poly contacts"

    set template [dict merge $numbers [dict create \
        tracks $tracks rail_only $rail_only channel $channel \
        nmos_max $nmos_max pmos_max $pmos_max min_width $min_width \
        contact_offset $contact_offset contact_pad_long $contact_pad_long \
        via $via via_pad_long $via_pad_long via_pad_short $via_pad_short \
        m2_width $m2_width m2_end $m2_end nwell_top [expr {$row_height + $nwell_past_top}]]]
    return $template
}

# Interior tracks whose contact stays reach inside bottom and top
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
