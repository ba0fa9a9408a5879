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

# Load the template with some rule values changed, and some numbers
proc row_with_rules {values {numbers {}}} {
    set kept_values $rules::values
    dict for {name value} $values {
        dict set rules::values $name $value
    }
    set row::numbers [dict merge $::kept $numbers]
    try {
        return [row::load]
    } finally {
        set rules::values $kept_values
        set row::numbers $::kept
        row::load
    }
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

# Each check at its limit and just past it. Values at the limit are worked out by
# hand from the kit's rules and the numbers above (nm).
#   name                 rules                          numbers                                                    past: error pattern
set limit_cases {
    gat-a4               {Gat.a4 450}                   {}                                                         {}
    gat-a4-past          {Gat.a4 455}                   {}                                                         {*under the PMOS minimum Gat.a4*(Gat.a3, Gat.a4)}
    cnd-d                {Cnd.d 145}                    {}                                                         {}
    cnd-d-past           {Cnd.d 150}                    {}                                                         {*can't enclose a poly contact (Gat.a3, Cnt.a, Cnd.d)}
    gat-b1               {Gat.b1 510}                   {}                                                         {}
    gat-b1-past          {Gat.b1 515}                   {}                                                         {*gates two sites apart break Gat.b1 (Gat.a3, Gat.b1)}
    cnt-f-high           {Cnt.f 175}                    {}                                                         {}
    cnt-f-high-past      {Cnt.f 180}                    {}                                                         {*no room for a contact between two gates (Gat.a3, Cnt.a, Cnt.f)}
    cnt-f-low            {Cnt.f 95}                     {}                                                         {}
    cnt-f-low-past       {Cnt.f 90}                     {}                                                         {*a contact at Cnt.f from its gate misses the node's wire*}
    act-a                {Act.a 300}                    {}                                                         {}
    act-a-past           {Act.a 305}                    {}                                                         {*the narrowest finger (300) is under Act.a*}
    act-b                {Act.b 790}                    {}                                                         {}
    act-b-past           {Act.b 795}                    {}                                                         {*either side of a break is 790 apart, under Act.b*}
    act-c                {Act.c 340}                    {}                                                         {}
    act-c-past           {Act.c 345}                    {}                                                         {*diffusion reaches 340 past its last gate, under Act.c*}
    cnt-b-track          {Cnt.b 260}                    {}                                                         {}
    cnt-b-track-past     {Cnt.b 265}                    {}                                                         {*contacts one track apart break Cnt.b*}
    cnt-b-site           {Cnt.b 320}                    {track_pitch 480 row_height 4320 nmos_top 1110 pmos_bottom 2730 nwell_bottom 1800 psd_bottom 1800} {}
    cnt-b-site-past      {Cnt.b 325}                    {track_pitch 480 row_height 4320 nmos_top 1110 pmos_bottom 2730 nwell_bottom 1800 psd_bottom 1800} {*contacts one site apart break Cnt.b*}
    track-pitch          {}                             {track_pitch 410 row_height 4100 nmos_top 970 pmos_bottom 2310 nwell_bottom 1640 psd_bottom 1640} {}
    track-pitch-past     {}                             {track_pitch 405 row_height 4050 nmos_top 960 pmos_bottom 2280 nwell_bottom 1620 psd_bottom 1620} {*Via1 on neighbouring nodes break V1.b*}
    rail-width           {}                             {rail_width 160}                                           {}
    rail-width-past      {}                             {rail_width 155}                                           {*rail width 155 is under M1.a*}
    grid-past            {}                             {rail_width 443}                                           {*rail_width 443 is off the 5 nm grid (grid)}
    v1-b                 {{V1.b - 2 * M2.c} 220}        {}                                                         {}
    v1-b-past            {{V1.b - 2 * M2.c} 225}        {}                                                         {*Via1 on neighbouring nodes break V1.b*}
    m2-a                 {M2.a 210}                     {}                                                         {}
    m2-a-past            {M2.a 215}                     {}                                                         {*Metal2 wire width 210 is under M2.a*}
    m2-ends              {{M2.c1 - M2.c} 215}           {}                                                         {}
    m2-ends-past         {{M2.c1 - M2.c} 220}           {}                                                         {*Metal2 ends two tracks apart break M2.b*}
    m1-e                 {M1.e 490}                     {}                                                         {}
    m1-e-past            {M1.e 495}                     {}                                                         {*the first contact track of the n window is kept for a rail by M1.e*}
    pmos-contact-past    {}                             {pmos_bottom 2375}                                         {*PMOS bottom 2375 puts its first contact off a track*}
    nmos-window          {TGO.c 690}                    {}                                                         {}
    nmos-window-past     {TGO.c 695}                    {}                                                         {*NMOS window holds no contact*}
    pmos-window          {}                             {nwell_past_top -910}                                      {}
    pmos-window-past     {}                             {nwell_past_top -915}                                      {*PMOS window holds no contact*}
    channel              {Cnt.e 610}                    {}                                                         {}
    channel-past         {Cnt.e 615}                    {}                                                         {*no channel track for poly contacts (Cnt.a, Cnt.e)}
    nw-a                 {NW.a 2800}                    {}                                                         {}
    nw-a-past            {NW.a 2805}                    {}                                                         {*the NWell band is under NW.a (NW.a)}
    nw-b                 {NW.b 3360}                    {}                                                         {}
    nw-b-past            {NW.b 3365}                    {}                                                         {*NWell bands across a VSS rail break NW.b (NW.b)}
    psd-a                {pSD.a 2520}                   {}                                                         {}
    psd-a-past           {pSD.a 2525}                   {}                                                         {*the pSD band is under pSD.a (pSD.a)}
    psd-b-rail           {pSD.b 480}                    {}                                                         {}
    psd-b-rail-past      {pSD.b 485}                    {}                                                         {*substrate tie implants across a VSS rail break pSD.b*}
    psd-b-band           {pSD.b 660 TGO.a 400}          {}                                                         {}
    psd-b-band-past      {pSD.b 665 TGO.a 400}          {}                                                         {*the substrate tie's implant is under pSD.b from the band*}
    tgo-f                {TGO.f 1920}                   {}                                                         {}
    tgo-f-past           {TGO.f 1925}                   {}                                                         {*a tap at a row end is under TGO.f*}
    tgo-a                {TGO.a 620}                    {}                                                         {}
    tgo-a-past           {TGO.a 625}                    {}                                                         {*a tie NW.e1 inside a row end is under TGO.a from it (NW.e1, TGO.a)}
    nw-e1                {NW.e1 690}                    {}                                                         {}
    nw-e1-past           {NW.e1 695}                    {}                                                         {*NWell edge closer than NW.e1 to the well tie (NW.e1)}
    nw-f1                {NW.f1 690}                    {}                                                         {}
    nw-f1-past           {NW.f1 695}                    {}                                                         {*NWell edge closer than NW.f1 to the substrate tie (NW.f1)}
    lu-a                 {LU.a 17660}                   {}                                                         {}
    lu-a-past            {LU.a 17655}                   {}                                                         {*leave diffusion 17660 from a tie, over LU.a or LU.b*}
    lu-b                 {LU.b 17660}                   {}                                                         {}
    lu-b-past            {LU.b 17655}                   {}                                                         {*leave diffusion 17660 from a tie, over LU.a or LU.b*}
    tap-pitch            {}                             {tap_pitch 40320}                                          {}
    tap-pitch-past       {}                             {tap_pitch 40800}                                          {*taps 40800 apart leave diffusion 20060 from a tie*}
    m1-c1                {M1.c1 75}                     {}                                                         {}
    m1-c1-past           {M1.c1 80}                     {}                                                         {*under a contact pad and a Via1 pad plus M1.b*}
    m2-b                 {M2.b 270}                     {}                                                         {}
    m2-b-past            {M2.b 275}                     {}                                                         {*under the Metal2 pitch*}
    via-side             {{V1.c - M2.c} 20}             {}                                                         {}
    via-side-past        {{V1.c - M2.c} 25}             {}                                                         {*track pitch under a Via1 pad plus M1.b*}
    well-tie             {NW.e1 900}                    {pmos_bottom 2790 nwell_past_top -210}                     {}
    well-tie-past        {NW.e1 900}                    {pmos_bottom 2790 nwell_past_top -215}                     {*the well tie holds no contact*}
    tap-pitch-off-site   {}                             {tap_pitch 36005}                                          {*tap pitch 36005 is not a whole number of sites}
}

foreach {name values numbers pattern} $limit_cases {
    if {$pattern eq ""} {
        test row-limit-$name "the template loads with rules $values and numbers $numbers" -body {
            row_with_rules $values $numbers
            return loads
        } -result loads
    } else {
        test row-limit-$name "the template stops with rules $values and numbers $numbers" -body {
            row_with_rules $values $numbers
        } -returnCodes error -match glob -result $pattern
    }
}

cleanupTests
