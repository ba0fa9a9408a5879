# Row template

source [file join [file dirname [file normalize [info script]]] common.tcl]
synthtest::stages rules row

set synth::cell row
rules::load $synthtest::tech [rules::kit_json]
set kept $row::numbers

# Load the template with some numbers changed
proc row_with {args} {
    set row::numbers [dict merge $::kept $args]
    set code [catch {row::load} result]
    set row::numbers $::kept
    row::load
    if {$code} {
        return -code error $result
    }
    return $result
}

test row-loads {the committed numbers pass and give ten tracks} -body {
    dict get [row_with] tracks
} -result 10

test row-rail-only-tracks {the first track inside each rail is the rail's alone} -body {
    dict get [row_with] rail_only
} -result {1 VSS 9 VDD}

test row-height-off-pitch {a row height off the track pitch stops} -body {
    row_with row_height 4205
} -returnCodes error -match glob -result {*not a multiple of the track pitch*}

test row-height-at-limit {a row height of 6.30 um loads} -body {
    dict get [row_with row_height 6300] tracks
} -result 15

test row-height-over-limit {a row height one track over 6.30 um stops} -body {
    row_with row_height 6720
} -returnCodes error -match glob -result {*is over 6300*}

test row-site-at-via-pitch {a site of a Via1 pad plus M1.b loads} -body {
    dict get [row_with site_width 470 tap_pitch [expr {76 * 470}]] site_width
} -result 470

test row-site-under-via-pitch {a site 5 nm under a Via1 pad plus M1.b stops} -body {
    row_with site_width 465
} -returnCodes error -match glob -result {*under a Via1 pad*}

test row-nwell-at-nw-d1 {an NWell edge exactly NW.d1 above the NMOS window loads} -body {
    dict get [row_with nwell_bottom 1610] nwell_bottom
} -result 1610

test row-nwell-past-nw-d1 {an NWell edge 5 nm inside NW.d1 stops} -body {
    row_with nwell_bottom 1605
} -returnCodes error -match glob -result {*closer than NW.d1*}

test row-nwell-past-nw-c1 {an NWell edge 5 nm inside NW.c1 of the PMOS window stops} -body {
    row_with nwell_bottom 1755
} -returnCodes error -match glob -result {*closer than NW.c1*}

test row-psd-past-psd-j1 {a pSD edge 5 nm inside pSD.j1 of the NMOS gates stops} -body {
    row_with psd_bottom 1385
} -returnCodes error -match glob -result {*pSD edge too near the NMOS window*}

test row-psd-past-psd-i1 {a pSD edge 5 nm inside pSD.i1 of the PMOS gates stops} -body {
    row_with psd_bottom 1975
} -returnCodes error -match glob -result {*pSD edge too near the PMOS window*}

test row-nmos-contact-off-track {an NMOS window whose first contact misses a track stops} -body {
    row_with nmos_top 995
} -returnCodes error -match glob -result {*first contact off a track*}

# Both windows sit on contact tracks, so the nearest gap under NW.c1 + NW.d1 is one track less
test row-windows-too-close {windows one track closer than the template, under NW.c1 + NW.d1, stop} -body {
    row_with nmos_top 1410 pmos_bottom 2370
} -returnCodes error -match glob -result {*closer than NW.c1 + NW.d1*}

test row-site-lef {the site LEF has the template's size, CLASS CORE and SYMMETRY Y} -body {
    set path [makeFile {} evt_hv_site.lef]
    row::write_site $path
    set text [synthtest::read_file $path]
    list [regexp {SIZE 0.480 BY 4.200 ;} $text] [regexp {CLASS CORE ;} $text] [regexp {SYMMETRY Y ;} $text]
} -result {1 1 1}

cleanupTests
