# SPICE reader for thick-oxide cells

namespace eval netlist {
    variable models {sg13_hv_nmos n sg13_hv_pmos p}
    variable parameters {w l ng m}
}

proc netlist::fail {message} {
    synth::fail netlist $message
}

# SPICE value in nm
proc netlist::to_nm {key text where} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)$} $text -> number suffix]} {
        fail "$where: cannot read $key=$text"
    }
    set value $number
    if {$suffix ne ""} {
        set value [expr {$number * [dict get $scales [string tolower $suffix]]}]
    }
    set nm [expr {round($value * 1e9)}]
    if {$nm < 1} {
        fail "$where: $key=$text is under 1 nm"
    }
    return $nm
}

# Logical lines as {line_number text}, continuations joined
proc netlist::logical_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                fail "$path:$number: continuation with nothing to continue"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# SPICE reads names without regard to case, while the layout's labels and the LEF
# keep it, so two spellings of one name stop the run rather than being folded.
proc netlist::spell_port {name port number where} {
    upvar 1 $name spellings
    set key [string tolower $port]
    if {[dict exists $spellings $key]} {
        set first [lindex [dict get $spellings $key] 0]
        if {$first eq $port} {
            fail "$where: port $port is listed twice on the .subckt line"
        }
        fail "$where: ports $first and $port differ only in case, and SPICE reads them as one net"
    }
    dict set spellings $key [list $port $number]
}

proc netlist::spell_net {name net number where} {
    upvar 1 $name spellings
    set key [string tolower $net]
    if {![dict exists $spellings $key]} {
        dict set spellings $key [list $net $number]
        return
    }
    lassign [dict get $spellings $key] first line
    if {$first ne $net} {
        fail "$where: net $net differs only in case from $first on line $line, and SPICE reads them as one net"
    }
}

proc netlist::spell_device {name device number where} {
    upvar 1 $name names
    set key [string tolower $device]
    if {![dict exists $names $key]} {
        dict set names $key [list $device $number]
        return
    }
    lassign [dict get $names $key] first line
    if {$first eq $device} {
        fail "$where: device $device is named twice, first on line $line"
    }
    fail "$where: device $device differs only in case from $first on line $line, and SPICE reads them as one name"
}

# One .subckt as {name ports devices}
proc netlist::load {path cellname} {
    variable models
    variable parameters
    if {![file readable $path]} {
        fail "no netlist file $path"
    }
    set ports ""
    set devices {}
    set names {}
    set spellings {}
    set inside 0
    set ended 0
    foreach entry [logical_lines $path] {
        lassign $entry number line
        set where "$path:$number"
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside} {
                fail "$where: .subckt inside .subckt $cellname"
            }
            if {[lindex $words 1] eq $cellname} {
                if {$ended} {
                    fail "$where: a second .subckt $cellname"
                }
                set ports [lrange $words 2 end]
                set inside 1
                foreach port $ports {
                    spell_port spellings $port $number $where
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            if {$inside} {
                set inside 0
                set ended 1
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {![string match {[xXmM]*} $first]} {
            fail "$where: not a device line: $line"
        }
        set nodes {}
        set values {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                if {![regexp {^([A-Za-z]\w*)=(\S+)$} $word -> key value]} {
                    fail "$where: garbled parameter \"$word\""
                }
                set key [string tolower $key]
                if {$key ni $parameters} {
                    fail "$where: unknown parameter \"$key\""
                }
                dict set values $key $value
            } elseif {[dict size $values] > 0} {
                fail "$where: node \"$word\" after the parameters"
            } else {
                lappend nodes $word
            }
        }
        if {[llength $nodes] != 5} {
            fail "$where: a device needs drain, gate, source, body and model: $line"
        }
        lassign $nodes drain gate source body model
        set name [lindex $words 0]
        spell_device names $name $number $where
        foreach net [list $drain $gate $source $body] {
            spell_net spellings $net $number $where
        }
        if {$drain eq $source} {
            fail "$where: device $name has drain and source both on net $drain"
        }
        if {![dict exists $models $model]} {
            fail "$where: device [lindex $words 0] is $model, not sg13_hv_nmos or sg13_hv_pmos"
        }
        foreach key {w l} {
            if {![dict exists $values $key]} {
                fail "$where: device [lindex $words 0] has no $key"
            }
        }
        set type [dict get $models $model]
        set device [dict create name [lindex $words 0] type $type drain $drain gate $gate \
            source $source body $body \
            w [to_nm w [dict get $values w] $where] l [to_nm l [dict get $values l] $where] \
            ng 1 m 1 line $number]
        foreach key {ng m} {
            if {[dict exists $values $key]} {
                # Decimal digits only, because Tcl reads 010 as octal 8
                set count [dict get $values $key]
                if {![regexp {^[1-9][0-9]*$} $count]} {
                    fail "$where: $key of [lindex $words 0] is $count, not a whole number of 1 or more"
                }
                dict set device $key $count
            }
        }
        set expected [expr {$type eq "n" ? "VSS" : "VDD"}]
        if {$body ne $expected} {
            fail "$where: body of [lindex $words 0] is $body; the row ties it to $expected"
        }
        lappend devices $device
    }
    if {!$ended} {
        fail "$path has no complete .subckt $cellname"
    }
    foreach port {VDD VSS} {
        if {$port ni $ports} {
            fail "port $port is missing from .subckt $cellname"
        }
    }
    set used {}
    foreach device $devices {
        foreach key {drain gate source} {
            dict set used [dict get $device $key] 1
        }
    }
    foreach port $ports {
        if {$port ni {VDD VSS} && ![dict exists $used $port]} {
            fail "port $port of $cellname connects to no device"
        }
    }
    check_diffusion $ports $devices
    return [dict create name $cellname ports $ports devices $devices]
}

# Dangling or unobserved internal diffusion nets
proc netlist::check_diffusion {ports devices} {
    set rails {VDD VSS}

    # Observed nets, except a gate tied to its own drain or source
    set observed {}
    foreach port $ports {
        if {$port ni $rails} {
            dict set observed $port 1
        }
    }
    foreach device $devices {
        set gate [dict get $device gate]
        if {$gate ne [dict get $device drain] && $gate ne [dict get $device source]} {
            dict set observed $gate 1
        }
    }

    # Terminals, types and channel neighbours
    set terminals {}
    set types {}
    set neighbours {}
    foreach device $devices {
        set drain [dict get $device drain]
        set source [dict get $device source]
        foreach {net other} [list $drain $source $source $drain] {
            dict lappend terminals $net [dict get $device name]
            dict set types $net [dict get $device type] 1
            dict lappend neighbours $net $other
        }
    }

    # Internal nets
    foreach net [dict keys $terminals] {
        if {$net in $ports || $net in $rails} {
            continue
        }
        set causes {}
        if {[llength [dict get $terminals $net]] == 1} {
            lappend causes "meets only one drain or source ([dict get $terminals $net])"
        }
        if {[dict size [dict get $types $net]] == 2 && ![dict exists $observed $net]} {
            lappend causes "joins NMOS and PMOS diffusion but is neither a port nor the gate of another device"
        }
        if {![reaches_observed $net $neighbours $observed $rails]} {
            lappend causes "reaches no port or gate through device channels"
        }
        if {[llength $causes] > 0} {
            fail "net $net [join $causes {, and }]"
        }
    }
}

# Breadth-first search through channels, off the rails
proc netlist::reaches_observed {start neighbours observed rails} {
    set seen [dict create $start 1]
    set queue [list $start]
    while {[llength $queue] > 0} {
        set queue [lassign $queue net]
        if {[dict exists $observed $net]} {
            return 1
        }
        foreach next [dict get $neighbours $net] {
            if {$next ni $rails && ![dict exists $seen $next]} {
                dict set seen $next 1
                lappend queue $next
            }
        }
    }
    return 0
}
