# Netlist reader

source [file join [file dirname [file normalize [info script]]] common.tcl]
synthtest::stages rules netlist

# Scratch .subckt around the given device lines, which start on line 3
proc deck {name devices} {
    set lines [list "* $name" ".subckt $name A Y VDD VSS"]
    foreach line [split $devices \n] {
        set line [string trim $line]
        if {$line ne ""} {
            lappend lines $line
        }
    }
    lappend lines .ends
    return [makeFile [join $lines \n] $name.spice]
}

proc load_case {cell} {
    set synth::cell $cell
    try {
        return [netlist::load [synthtest::case $cell.spice] $cell]
    } finally {
        set synth::cell ""
    }
}

# Stops
test netlist-thin-oxide-device-stops {a device that is not sg13_hv_nmos or sg13_hv_pmos stops, naming device and line} -body {
    netlist::load [synthtest::case bad_model.spice] bad_model
} -returnCodes error -match glob -result {*bad_model.spice:4: device XN1 is sg13_lv_nmos, not sg13_hv_nmos or sg13_hv_pmos}

test netlist-parameter-without-value-stops {a parameter without a value stops, naming the line} -body {
    netlist::load [synthtest::case no_value.spice] no_value
} -returnCodes error -match glob -result {*no_value.spice:3: garbled parameter "w="}

test netlist-too-few-nodes-stops {a device line with four nodes stops, naming the line} -body {
    netlist::load [synthtest::case few_nodes.spice] few_nodes
} -returnCodes error -match glob -result {*few_nodes.spice:3: a device needs drain, gate, source, body and model: XN1 *}

test netlist-unknown-parameter-stops {a parameter the reader does not know stops, named} -body {
    netlist::load [synthtest::case unknown_parameter.spice] unknown_parameter
} -returnCodes error -match glob -result {*unknown_parameter.spice:4: unknown parameter "as"}

test netlist-missing-file-stops {a netlist file that is not there stops, named} -body {
    netlist::load [file join [temporaryDirectory] absent.spice] absent
} -returnCodes error -match glob -result {*no netlist file */absent.spice}

test netlist-missing-vdd-stops {a .subckt without a VDD port stops} -body {
    netlist::load [synthtest::case no_vdd.spice] no_vdd
} -returnCodes error -match glob -result {*port VDD is missing from .subckt no_vdd}

test netlist-missing-vss-stops {a .subckt without a VSS port stops} -body {
    netlist::load [synthtest::case no_vss.spice] no_vss
} -returnCodes error -match glob -result {*port VSS is missing from .subckt no_vss}

test netlist-second-subckt-stops {a second .subckt of the cell stops, naming the line} -body {
    netlist::load [synthtest::case second_subckt.spice] second_subckt
} -returnCodes error -match glob -result {*second_subckt.spice:6: a second .subckt second_subckt}

test netlist-nested-subckt-stops {a .subckt inside the cell's own stops, naming the line} -body {
    netlist::load [synthtest::case nested_subckt.spice] nested_subckt
} -returnCodes error -match glob -result {*nested_subckt.spice:4: .subckt inside .subckt nested_subckt}

test netlist-subckt-absent-stops {a file without the named .subckt stops} -body {
    netlist::load [synthtest::case inverter.spice] evt_inv_1
} -returnCodes error -match glob -result {*inverter.spice has no complete .subckt evt_inv_1}

test netlist-no-ends-stops {a .subckt without .ends stops} -body {
    netlist::load [synthtest::case no_ends.spice] no_ends
} -returnCodes error -match glob -result {*no_ends.spice has no complete .subckt no_ends}

test netlist-leading-continuation-stops {a continuation line with nothing before it stops, naming the line} -body {
    netlist::load [synthtest::case continuation_first.spice] continuation_first
} -returnCodes error -match glob -result {*continuation_first.spice:2: continuation with nothing to continue}

test netlist-unused-port-stops {a port that connects to no device stops, named} -body {
    netlist::load [synthtest::case unused_port.spice] unused_port
} -returnCodes error -match glob -result {*port B of unused_port connects to no device}

# Device line limits
test netlist-six-nodes-stops {a device line with six nodes stops, naming the line} -body {
    netlist::load [deck six_nodes {
        XN1 Y A VSS VSS VSS sg13_hv_nmos w=0.6u l=0.45u
        XP1 Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
    }] six_nodes
} -returnCodes error -match glob -result {*six_nodes.spice:3: a device needs drain, gate, source, body and model: XN1 *}

test netlist-missing-w-stops {a device without w stops, naming the line} -body {
    netlist::load [deck no_w {
        XN1 Y A VSS VSS sg13_hv_nmos l=0.45u
        XP1 Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
    }] no_w
} -returnCodes error -match glob -result {*no_w.spice:3: device XN1 has no w}

test netlist-width-at-one-nm-reads {a width of 1 nm reads as 1 nm} -body {
    set netlist [netlist::load [deck one_nm {
        XN1 Y A VSS VSS sg13_hv_nmos w=1n l=0.45u
        XP1 Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
    }] one_nm]
    dict get [lindex [dict get $netlist devices] 0] w
} -result 1

test netlist-width-under-one-nm-stops {a width that rounds to 0 nm stops, naming the line} -body {
    netlist::load [deck under_nm {
        XN1 Y A VSS VSS sg13_hv_nmos w=0.4n l=0.45u
        XP1 Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
    }] under_nm
} -returnCodes error -match glob -result {*under_nm.spice:3: w=0.4n is under 1 nm}

test netlist-negative-length-stops {a negative length stops, naming the line} -body {
    netlist::load [deck negative_l {
        XN1 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
        XP1 Y A VDD VDD sg13_hv_pmos w=1.2u l=-0.45u
    }] negative_l
} -returnCodes error -match glob -result {*negative_l.spice:4: l=-0.45u is under 1 nm}

test netlist-missing-l-stops {a device without l stops, naming the line} -body {
    netlist::load [deck no_l {
        XN1 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
        XP1 Y A VDD VDD sg13_hv_pmos w=1.2u
    }] no_l
} -returnCodes error -match glob -result {*no_l.spice:4: device XP1 has no l}

test netlist-bad-suffix-stops {a value with a suffix that is no SPICE scale stops, naming the line} -body {
    netlist::load [deck bad_suffix {
        XN1 Y A VSS VSS sg13_hv_nmos w=0.4x l=0.45u
        XP1 Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
    }] bad_suffix
} -returnCodes error -match glob -result {*bad_suffix.spice:3: cannot read w=0.4x}

test netlist-zero-fingers-stops {ng=0 stops, naming the line} -body {
    netlist::load [deck ng_zero {
        XN1 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=0
        XP1 Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
    }] ng_zero
} -returnCodes error -match glob -result {*ng_zero.spice:3: ng of XN1 is 0, not a whole number of 1 or more}

test netlist-zero-multiplier-stops {m=0 stops, naming the line} -body {
    netlist::load [deck m_zero {
        XN1 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
        XP1 Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u m=0
    }] m_zero
} -returnCodes error -match glob -result {*m_zero.spice:4: m of XP1 is 0, not a whole number of 1 or more}

test netlist-fractional-fingers-stops {ng=1.5 stops, naming the line} -body {
    netlist::load [deck ng_fraction {
        XN1 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1.5
        XP1 Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
    }] ng_fraction
} -returnCodes error -match glob -result {*ng_fraction.spice:3: ng of XN1 is 1.5, not a whole number of 1 or more}

test netlist-leading-zero-multiplier-stops {m=010 stops rather than reading as octal 8} -body {
    netlist::load [deck m_octal {
        XN1 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u m=010
        XP1 Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
    }] m_octal
} -returnCodes error -match glob -result {*m_octal.spice:3: m of XN1 is 010, not a whole number of 1 or more}

test netlist-fingers-and-multiplier-read {ng and m of 1 load, and larger values are read as given} -body {
    set netlist [netlist::load [deck ng_m {
        XN1 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
        XP1 Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u ng=2 m=3
    }] ng_m]
    lmap device [dict get $netlist devices] {
        list [dict get $device name] [dict get $device ng] [dict get $device m]
    }
} -result {{XN1 1 1} {XP1 2 3}}

test netlist-nmos-body-on-vdd-stops {an NMOS body on VDD stops, naming the line} -body {
    netlist::load [deck nmos_body {
        XN1 Y A VSS VDD sg13_hv_nmos w=0.6u l=0.45u
        XP1 Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
    }] nmos_body
} -returnCodes error -match glob -result {*nmos_body.spice:3: body of XN1 is VDD; the row ties it to VSS}

test netlist-pmos-body-on-vss-stops {a PMOS body on VSS stops, naming the line} -body {
    netlist::load [deck pmos_body {
        XN1 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
        XP1 Y A VDD VSS sg13_hv_pmos w=1.2u l=0.45u
    }] pmos_body
} -returnCodes error -match glob -result {*pmos_body.spice:4: body of XP1 is VSS; the row ties it to VDD}

# Names as SPICE reads them
test netlist-port-listed-twice-stops {a port listed twice on the .subckt line stops, naming the port and the line} -body {
    load_case port_twice
} -returnCodes error -match glob -result {synth port_twice: netlist: *port_twice.spice:2: port A is listed twice on the .subckt line}

test netlist-ports-differing-in-case-stop {ports A and a stop, naming both spellings and the line} -body {
    load_case port_case
} -returnCodes error -match glob -result {synth port_case: netlist: *port_case.spice:2: ports A and a differ only in case, and SPICE reads them as one net}

test netlist-device-named-twice-stops {a second XN1 in the buffer stops, naming the device and both lines} -body {
    load_case device_twice
} -returnCodes error -match glob -result {synth device_twice: netlist: *device_twice.spice:5: device XN1 is named twice, first on line 3}

test netlist-devices-differing-in-case-stop {xn1 beside XN1 stops, naming both spellings and lines} -body {
    load_case device_case
} -returnCodes error -match glob -result {synth device_case: netlist: *device_case.spice:5: device xn1 differs only in case from XN1 on line 3, and SPICE reads them as one name}

test netlist-nets-differing-in-case-stop {XN beside xn in the buffer stops, naming both spellings and lines} -body {
    load_case net_case
} -returnCodes error -match glob -result {synth net_case: netlist: *net_case.spice:6: net XN differs only in case from xn on line 3, and SPICE reads them as one net}

test netlist-rail-differing-in-case-stops {a source spelled vss beside the port VSS stops, naming both} -body {
    load_case rail_case
} -returnCodes error -match glob -result {synth rail_case: netlist: *rail_case.spice:3: net vss differs only in case from VSS on line 2, and SPICE reads them as one net}

test netlist-drain-on-source-stops {a device with drain and source on one net stops, naming the device and the net} -body {
    load_case drain_is_source
} -returnCodes error -match glob -result {synth drain_is_source: netlist: *drain_is_source.spice:3: device XN1 has drain and source both on net Y}

test netlist-same-spelling-reads {nets spelled alike on every line load} -body {
    set netlist [netlist::load [deck spelled {
        XN1 Y A mid VSS sg13_hv_nmos w=0.6u l=0.45u
        XN2 mid A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
        XP1 Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
    }] spelled]
    lmap device [dict get $netlist devices] {dict get $device name}
} -result {XN1 XN2 XP1}

# Unobserved diffusion
test netlist-unported-output-stops {an inverter with Y off the port list stops on Y, with the cell named} -body {
    load_case no_y_port
} -returnCodes error -result {synth no_y_port: netlist: net Y joins NMOS and PMOS diffusion but is neither a port nor the gate of another device, and reaches no port or gate through device channels}

test netlist-dangling-drain-stops {a drain that meets no other drain or source stops, named} -body {
    load_case dangling_drain
} -returnCodes error -result {synth dangling_drain: netlist: net d meets only one drain or source (XN2)}

test netlist-unported-transmission-gate-stops {a transmission-gate output off the port list stops, though its channels reach A} -body {
    load_case tgate_no_y
} -returnCodes error -result {synth tgate_no_y: netlist: net Y joins NMOS and PMOS diffusion but is neither a port nor the gate of another device}

test netlist-unobserved-nmos-branch-stops {NMOS nodes with two terminals each that reach only VSS and each other stop} -body {
    load_case nmos_branch
} -returnCodes error -result {synth nmos_branch: netlist: net x reaches no port or gate through device channels}

test netlist-own-gate-does-not-observe {a node whose only gate is its own diode NMOS stops} -body {
    load_case diode_only
} -returnCodes error -result {synth diode_only: netlist: net d joins NMOS and PMOS diffusion but is neither a port nor the gate of another device, and reaches no port or gate through device channels}

test netlist-series-stack-loads {the middle node of an NMOS series stack loads} -body {
    set netlist [load_case stack2]
    lmap device [dict get $netlist devices] {
        list [dict get $device name] [dict get $device drain] [dict get $device source]
    }
} -result {{XN1 Y mid} {XN2 mid VSS} {XP1 Y VDD} {XP2 Y VDD}}

test netlist-built-cells-load {every built cell loads, the tap and fill cells without devices} -body {
    set counts {}
    foreach cell {evt_inv_1 evt_buf_1 evt_tiehi evt_tielo evt_ema_1 evt_sma_1 evt_ama1_1 evt_ama2_1
            evt_tap evt_fill_1 evt_fill_2 evt_fill_4} {
        set synth::cell $cell
        set netlist [netlist::load [file join $synthtest::root cells $cell.spice] $cell]
        lappend counts $cell [llength [dict get $netlist devices]]
    }
    set counts
} -cleanup {
    set synth::cell ""
} -result {evt_inv_1 2 evt_buf_1 4 evt_tiehi 3 evt_tielo 3 evt_ema_1 28 evt_sma_1 18 evt_ama1_1 12 evt_ama2_1 12\
    evt_tap 0 evt_fill_1 0 evt_fill_2 0 evt_fill_4 0}

# Good netlist
test netlist-inverter-sizes {the inverter reads with W and L in nm, the PMOS L from a continuation line} -body {
    set netlist [netlist::load [synthtest::case inverter.spice] inverter]
    set sizes {}
    foreach device [dict get $netlist devices] {
        lappend sizes [dict get $device name] [dict get $device type] [dict get $device w] [dict get $device l]
    }
    list [dict get $netlist ports] $sizes
} -result {{A Y VDD VSS} {XN1 n 600 450 XP1 p 1200 450}}

cleanupTests
