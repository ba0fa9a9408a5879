# Block flow: floorplan, taps, rails, placement, fill, routing and parasitics of any design on our own cells

set root [file normalize [file join [file dirname [info script]] ..]]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]

proc fail {message} {
    puts stderr "block: $message"
    exit 1
}

# A constant must come from a tie cell as a signal net. OpenROAD makes a net of
# type GROUND or POWER from a 1'b0 or 1'b1 in the Verilog, and the router leaves it.
proc check_signal_nets {} {
    foreach net [[ord::get_db_block] getNets] {
        if {[$net getName] ni {VDD VSS} && [$net getSigType] ne "SIGNAL"} {
            fail "net [$net getName] is of type [$net getSigType], not SIGNAL, so the router would leave it"
        }
    }
}

# Resistance and capacitance a micron of each layer, and resistance of each via,
# from the LAYERS_RC and VIAS_R entries of the kit's LibreLane configuration
proc kit_layer_rc {path layers vias} {
    if {![file isfile $path]} {
        fail "the kit has no LibreLane configuration $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set values [dict create]
    foreach {- table name quantity value} [regexp -all -inline -line \
            {^\s*dict set ::env\((LAYERS_RC|VIAS_R)\) "\*" (\S+) (res|cap) (\S+)\s*$} $text] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "$path gives $name $quantity '$value', not a positive number"
        }
        dict set values $name $quantity $value
    }
    foreach {names quantities} [list $layers {res cap} $vias {res}] {
        foreach name $names {
            foreach quantity $quantities {
                if {![dict exists $values $name $quantity]} {
                    fail "$path gives no $quantity for $name"
                }
            }
        }
    }
    return $values
}

source [file join $root block setting.tcl]

# Design parameters from the environment, ripple4 when none is set
set design [setting DESIGN_NAME ""]
set verilog_files [setting VERILOG_FILES ""]
if {$design eq "" && $verilog_files eq ""} {
    set design ripple4
    set verilog_files [file join $root block ripple4.v]
} elseif {$verilog_files eq ""} {
    fail "DESIGN_NAME $design has no VERILOG_FILES"
} elseif {$design eq ""} {
    fail "VERILOG_FILES given without DESIGN_NAME"
}
if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $design]} {
    fail "DESIGN_NAME '$design' is not a plain Verilog module name"
}
set sources {}
foreach path $verilog_files {
    set path [file normalize $path]
    if {![file isfile $path] || ![file readable $path]} {
        fail "no Verilog file $path"
    }
    lappend sources $path
}
set found 0
foreach path $sources {
    set handle [open $path]
    if {[regexp "\\mmodule\\s+$design\\M" [read $handle]]} {
        set found 1
    }
    close $handle
}
if {!$found} {
    fail "no module $design in VERILOG_FILES ([join $sources {, }])"
}

# Core of CORE_ROWS rows of CORE_SITES sites, six rows of 128 for ripple4
set rows [setting CORE_ROWS 6]
set sites [setting CORE_SITES 128]
foreach {name value} [list CORE_ROWS $rows CORE_SITES $sites] {
    if {![regexp {^[1-9][0-9]*$} $value]} {
        fail "$name must be a whole number above 0, not '$value'"
    }
}

# Tie cells on constant nets and buffers on the ports, both off for ripple4
set insert_tie_cells [setting INSERT_TIE_CELLS 0]
set buffer_ports [setting BUFFER_PORTS 0]
foreach {name value} [list INSERT_TIE_CELLS $insert_tie_cells BUFFER_PORTS $buffer_ports] {
    if {$value ni {0 1}} {
        fail "$name must be 0 or 1, not '$value'"
    }
}

set out [file normalize [setting RESULTS_DIR [file join $root build block]]]
if {[file join $out $design.v] in $sources} {
    fail "RESULTS_DIR $out would overwrite the design's own $design.v"
}

# The kit's wire RC and RCX rules, as its LibreLane configuration gives them
set librelane [file join $kit libs.tech librelane]
set rcx_rules [file join $librelane openrcx IHP_rcx_patterns.rules]
if {![file isfile $rcx_rules]} {
    fail "the kit has no RCX rules $rcx_rules"
}
set layer_rc [kit_layer_rc [file join $librelane config.tcl] {Metal2 Metal3 Metal4 Metal5} {Via1 Via2 Via3 Via4}]

# A run that stops leaves no result behind, so a stale one can't pass for a new one
set results [dict create]
foreach kind {odb v spef def} {
    dict set results $kind [file join $out $design.$kind]
}
file mkdir $out
foreach path [dict values $results] {
    file delete $path $path.partial
}

# Site, tracks, rails and tap pitch from the row template, which the synthesiser checks against the rules
source [file join $root synth row.tcl]
foreach name {site_width row_height track_pitch rail_width tap_pitch} {
    set $name [expr {[dict get $row::numbers $name] / 1000.0}]
}

# 9 sites inside the die at the sides and a row height above and below
set margin_x [expr {9 * $site_width}]
set margin_y $row_height

# Views
read_lef [file join $kit libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
read_lef [file join $root lef evt_hv_site.lef]
foreach lef [lsort [glob [file join $root lef evt_*.lef]]] {
    if {[file tail $lef] ne "evt_hv_site.lef"} {
        read_lef $lef
    }
}
read_liberty [file join $root lib evt_hv_tt_3p30V_27C.lib]
foreach path $sources {
    read_verilog $path
}
link_design $design

# Wire RC for the resizer's estimates, averaged over the router's layers
dict for {name rc} $layer_rc {
    if {[dict exists $rc cap]} {
        set_layer_rc -layer $name -resistance [dict get $rc res] -capacitance [dict get $rc cap]
    } else {
        set_layer_rc -via $name -resistance [dict get $rc res]
    }
}
set_wire_rc -signal -layers {Metal2 Metal3 Metal4 Metal5}

if {$insert_tie_cells} {
    insert_tiecells evt_tielo/LO
    insert_tiecells evt_tiehi/HI
}
check_signal_nets

# Floorplan
set core_x [expr {$sites * $site_width}]
set core_y [expr {$rows * $row_height}]
initialize_floorplan -site evt_hv_site \
    -die_area [list 0 0 [expr {$core_x + 2 * $margin_x}] [expr {$core_y + 2 * $margin_y}]] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_x}] [expr {$margin_y + $core_y}]]

# Tracks on the cells' own grid: Metal2 on the site lines, Metal1 on the cell tracks
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch $site_width -y_offset 0 -y_pitch $track_pitch
}

# Taps
# tapcell puts its first tap one distance in and then one every two, so it gets half the pitch
tapcell -distance [expr {$tap_pitch / 2}] -tapcell_master evt_tap -endcap_master evt_tap

# Rails on Metal1, joined by a Metal2 pair over the taps at each end of the rows
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins Metal2
add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer Metal2 -width 0.30 -spacing 0.42 -offset 0.30 \
    -pitch [expr {$core_x - 4 * $site_width}] -starts_with POWER
add_pdn_connect -grid core -layers {Metal1 Metal2}
pdngen

# Pins and placement
set_routing_layers -signal Metal2-Metal5
global_placement -density 0.75 -skip_io
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.75
if {$buffer_ports} {
    estimate_parasitics -placement
    buffer_ports -inputs -outputs -buffer_cell evt_buf_1
    repair_design

    # The new buffers' supply pins join VDD and VSS only through another global connect
    global_connect
}
detailed_placement
check_placement -verbose
filler_placement {evt_fill_4 evt_fill_2 evt_fill_1}
check_placement -verbose

# Routing
check_signal_nets
set report [file join $out route_drc.rpt]
file delete $report
global_route
detailed_route -or_seed 1 -output_drc $report -verbose 1
if {[file exists $report] && [file size $report] > 0} {
    fail "detailed routing left violations, listed in $report"
}

# Results under temporary names, then into place with the DEF last,
# because the DEF is make's target and a crash must not leave one behind
write_db [dict get $results odb].partial
write_verilog [dict get $results v].partial
write_def [dict get $results def].partial

# Parasitics of the routed wires
define_process_corner -ext_model_index 0 typical
extract_parasitics -ext_model_file $rcx_rules
write_spef [dict get $results spef].partial

foreach kind {odb v spef def} {
    set path [dict get $results $kind]
    if {![file isfile $path.partial] || [file size $path.partial] == 0} {
        fail "$path.partial was not written"
    }
}
foreach kind {odb v spef def} {
    set path [dict get $results $kind]
    file rename -force $path.partial $path
}
