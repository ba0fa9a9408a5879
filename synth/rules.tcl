# Rule values in nm (areas in nm2) from the kit's Magic tech file and KLayout deck

namespace eval rules {
    variable values
    variable origin

    # Source of each rule
    variable source {
        Act.a magic  Act.b magic  Act.c magic  Act.d magic
        Gat.a3 magic  Gat.a4 magic  Gat.b magic  Gat.c magic  Gat.d magic
        Gat.b1 klayout
        Cnt.a magic  Cnt.b magic  Cnt.c magic  Cnd.d magic  Cnt.e magic  Cnt.f magic
        M1.a magic  M1.b magic  M1.c1 magic  M1.d magic  M1.e magic
        {V1.a + 2 * M2.c} magic  {V1.b - 2 * M2.c} magic
        {V1.c - M2.c} magic  {V1.c1 - M2.c} magic  {M2.c1 - M2.c} magic
        M2.a magic  M2.b magic  M2.d magic
        NW.a magic  NW.b magic  NW.c1 magic  NW.d1 magic  NW.e1 magic  NW.f1 magic
        pSD.i1 magic  pSD.j1 magic
        pSD.a klayout  pSD.b klayout  pSD.c klayout  pSD.c1 klayout  pSD.d klayout  pSD.d1 klayout
        pSD.k klayout
        TGO.a klayout  TGO.c klayout  TGO.f klayout
        LU.a klayout  LU.b klayout  grid klayout
    }

    # Tile types we draw
    variable drawn {
        hvnmos hvnfet hvntransistor hvpmos hvpfet hvptransistor
        hvndiff hvndiffusion hvndif hvpdiff hvpdiffusion hvpdif
        hvndiffc hvndcontact hvndc hvpdiffc hvpdcontact hvpdc
        hvnsubdiff hvnsubstratendiff hvnndiff hvnnd hvnsd
        hvpsubdiff hvpsubstratepdiff hvppdiff hvppd hvpsd
        hvnsubdiffcont hvnsubstratencontact hvnsc
        hvpsubdiffcont hvpsubstratepcontact hvpsc
        poly p polysilicon polycont pc pcontact polycut polyc
        metal1 m1 met1 via1 m2contact m2cut m2c via v v1
        metal2 m2 met2 nwell nw
    }

    # Layer fields and value of each statement
    variable grammar {
        width       {fields {0} value 1}
        maxwidth    {fields {0} value 1}
        area        {fields {0} value 1}
        spacing     {fields {0 1} value 2}
        surround    {fields {0 1} value 2}
        overhang    {fields {0 1} value 2}
        extend      {fields {0 1} value 2}
        edge4way    {fields {0 1} value 2}
        widespacing {fields {0 -} value -}
    }
}

proc rules::fail {message} {
    synth::fail rules $message
}

proc rules::read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Tech file, includes expanded
proc rules::expand {path {depth 0}} {
    if {$depth > 8} {
        fail "include nesting too deep at $path"
    }
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*include\s+(\S+)} $line -> name]} {
            set included [file join [file dirname $path] $name]
            if {![file exists $included] && [file exists $included.tech]} {
                set included $included.tech
            }
            lappend lines {*}[expand $included [expr {$depth + 1}]]
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Statements of one section
proc rules::section {lines name} {
    set inside 0
    set statements {}
    set pending ""
    foreach line $lines {
        if {!$inside} {
            if {[regexp "^${name}\\s*\$" [string trim $line]]} {
                set inside 1
            }
            continue
        }
        set stripped [string trim $line]
        if {$pending eq "" && $stripped eq "end"} {
            return $statements
        }
        if {$pending eq "" && [string match "#*" $stripped]} {
            continue
        }
        if {[string index $stripped end] eq "\\"} {
            append pending [string range $stripped 0 end-1] " "
            continue
        }
        append pending $stripped
        if {$pending ne ""} {
            lappend statements $pending
        }
        set pending ""
    }
    if {$inside} {
        fail "section $name has no end"
    }
    fail "no $name section"
}

proc rules::aliases {lines} {
    set table {}
    foreach statement [section $lines aliases] {
        set words [regexp -all -inline {\S+} $statement]
        if {[llength $words] == 2} {
            dict set table [lindex $words 0] [split [lindex $words 1] ,]
        }
    }
    return $table
}

# Type names of a layer field, or ~ for a complement
proc rules::field_types {field aliases {depth 0}} {
    if {[string first ~ $field] >= 0} {
        return ~
    }
    set names {}
    foreach token [split [regsub -all {[()]} [regsub -all {/\w+} $field ""] ""] ,] {
        set token [string trimleft $token *]
        if {$token eq ""} {
            continue
        }
        if {[dict exists $aliases $token] && $depth < 8} {
            foreach member [dict get $aliases $token] {
                lappend names {*}[field_types $member $aliases [expr {$depth + 1}]]
            }
        } else {
            lappend names $token
        }
    }
    return $names
}

proc rules::is_drawn {field aliases} {
    variable drawn
    set types [field_types $field $aliases]
    if {$types eq "~"} {
        return 1
    }
    foreach type $types {
        if {$type in $drawn} {
            return 1
        }
    }
    return 0
}

# One drc statement as {name value}, or {} when it is not ours
# The whole bracketed text at the end of the message is the name, so that a composite
# such as "V1.a + 2 * M2.c" keeps a value of its own. A statement is read only when
# every layer field can hold a type we draw.
proc rules::parse_statement {statement aliases} {
    variable grammar
    if {![regexp {^(\S+)\s+(.*?)\s*"([^"]*)"?\s*$} $statement -> keyword body message]} {
        return {}
    }
    if {![dict exists $grammar $keyword]} {
        return {}
    }
    if {![regexp {\(([^()]*)\)\s*$} [string trim $message] -> name]} {
        return {}
    }
    set name [string trim $name]
    if {$name eq ""} {
        return {}
    }
    set words [regexp -all -inline {\S+} $body]
    if {$keyword eq "widespacing"} {
        # widespacing types1 width [runlength] types2 distance
        set index 1
        while {$index < [llength $words] && [string is integer -strict [lindex $words $index]]} {
            incr index
        }
        set fields [list [lindex $words 0] [lindex $words $index]]
        set value [lindex $words [expr {$index + 1}]]
    } else {
        set rule [dict get $grammar $keyword]
        set fields {}
        foreach position [dict get $rule fields] {
            lappend fields [lindex $words $position]
        }
        set value [lindex $words [dict get $rule value]]
    }
    foreach field $fields {
        if {$field eq "" || ![is_drawn $field $aliases]} {
            return {}
        }
    }
    if {![string is integer -strict $value]} {
        fail "unparsed value \"$value\" in: $statement"
    }
    return [list $name $value]
}

# nm per drc unit
proc rules::drc_unit {lines drc_statements} {
    set lambda ""
    foreach statement [section $lines cifoutput] {
        if {[regexp {^scalefactor\s+(\d+)\s+nanometers} $statement -> value]} {
            set lambda $value
            break
        }
    }
    if {$lambda eq ""} {
        fail "no scalefactor in the cifoutput section"
    }
    set scale 1
    foreach statement $drc_statements {
        if {[regexp {^scalefactor\s+(\d+)} $statement -> value]} {
            set scale $value
            break
        }
    }
    return [expr {double($lambda) / $scale}]
}

proc rules::read_magic {techfile} {
    set lines [expand $techfile]
    set aliases [aliases $lines]
    set statements [section $lines drc]
    set unit [drc_unit $lines $statements]
    set found {}
    foreach statement $statements {
        set entry [parse_statement $statement $aliases]
        if {$entry eq ""} {
            continue
        }
        lassign $entry name value
        if {[string match {area *} $statement]} {
            set value [expr {round($value * $unit * $unit)}]
        } else {
            set value [expr {round($value * $unit)}]
        }
        if {[dict exists $found $name] && [dict get $found $name] != $value} {
            fail "rule $name has two values in $techfile: [dict get $found $name] and $value"
        }
        dict set found $name $value
    }
    return $found
}

proc rules::read_klayout {jsonfile} {
    package require json
    set data [json::json2dict [read_text $jsonfile]]
    if {![dict exists $data drc_rules]} {
        fail "no drc_rules in $jsonfile"
    }
    set found {}
    dict for {key value} [dict get $data drc_rules] {
        if {![string is double -strict $value]} {
            continue
        }
        set name [regsub {_} $key .]
        # Areas in um2, the rest in um
        if {[regexp {^(Act\.d|M1\.d|M2\.d|pSD\.k|pSD\.l|Gat\.e)$} $name]} {
            dict set found $name [expr {round($value * 1e6)}]
        } else {
            dict set found $name [expr {round($value * 1000)}]
        }
    }
    return $found
}

# Rules of the source table
proc rules::load {techfile jsonfile} {
    variable values
    variable origin
    variable source
    set from(magic) [read_magic $techfile]
    set from(klayout) [read_klayout $jsonfile]
    set files(magic) $techfile
    set files(klayout) $jsonfile
    set values {}
    set origin {}
    foreach {name where} $source {
        if {![dict exists $from($where) $name]} {
            fail "rule $name is missing from $files($where)"
        }
        dict set values $name [dict get $from($where) $name]
        dict set origin $name $where
    }
}

proc rules::get {name} {
    variable values
    variable source
    if {![dict exists $values $name]} {
        if {[dict exists $source $name]} {
            fail "rule $name was not loaded"
        }
        fail "rule $name is not in the source table"
    }
    return [dict get $values $name]
}

proc rules::kit_json {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
}

# Kit folder and the tech Magic has loaded. Magic starts with its own minimum tech
# when the start-up file given to -rcfile is missing, so the tech is named here
# rather than left to fail on a section that tech lacks.
proc rules::check_kit {techname techfile} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2]
    set startup [file join $kit libs.tech magic ihp-sg13g2.magicrc]
    set problems {}
    if {![file isdirectory $kit]} {
        lappend problems "no kit folder $kit under PDK_ROOT"
    }
    if {$techname ne "ihp-sg13g2"} {
        lappend problems "Magic has loaded the tech $techname ($techfile), not ihp-sg13g2 from the kit's start-up file $startup"
    }
    if {[llength $problems] > 0} {
        fail [join $problems ", and "]
    }
}
