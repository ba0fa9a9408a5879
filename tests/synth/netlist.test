# Netlist reader

source [file join [file dirname [file normalize [info script]]] common.tcl]
synthtest::stages rules netlist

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
