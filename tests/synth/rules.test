# Rule reader

source [file join [file dirname [file normalize [info script]]] common.tcl]
synthtest::stages rules row draw

set kit_json [rules::kit_json]

# Rule names that the stages ask rules::get for, read from their source
proc asked_rules {stages} {
    set names {}
    foreach stage $stages {
        set text [synthtest::read_file [file join $synthtest::root synth $stage.tcl]]
        foreach call [regexp -all -indices -inline {rules::get\s+} $text] {
            set rest [string range $text [expr {[lindex $call 1] + 1}] end]
            switch -regexp -matchvar match -- $rest {
                {^\{([^{}]*)\}} {
                    lappend names [lindex $match 1]
                }
                {^\[expr\s+\{([^{}]*)\}\]} {
                    foreach {quoted name} [regexp -all -inline {"([A-Za-z]\w*\.\w+)"} [lindex $match 1]] {
                        lappend names $name
                    }
                }
                {^\$name\M} {
                    # A loop over a braced list of names, or over the area rules
                    if {[regexp {foreach\s+name\s+\{([^{}]*)\}\s*\{\s*set\s+rule\(\$name\)\s+\[rules::get\s+\$name\]} $text -> list]} {
                        lappend names {*}$list
                    } elseif {[regexp {dict\s+for\s+\{name\s+types\}\s+\$area_rules} $text]} {
                        lappend names {*}[dict keys [namespace eval ::draw {set area_rules}]]
                    } else {
                        lappend names "unread call in $stage.tcl"
                    }
                }
                {^([A-Za-z][\w.]*)} {
                    lappend names [lindex $match 1]
                }
                default {
                    lappend names "unread call in $stage.tcl"
                }
            }
        }
    }
    return [lsort -unique $names]
}

# Missing and doubled rules
test rules-missing-statement-stops {a rule whose statement is renamed in the tech file stops the load, named} -setup {
    set copy [synthtest::kit_copy missing_statement]
    synthtest::edit_once [file join $copy ihp-sg13g2-drc.tech] {(Gat.c)} {(Gat.c renamed)}
} -body {
    set synth::cell missing_statement
    rules::load [file join $copy ihp-sg13g2.tech] $kit_json
} -returnCodes error -match glob -result {*rule Gat.c is missing from */missing_statement/magic/ihp-sg13g2.tech}

test rules-missing-source-entry-stops {a source table entry for a made-up rule stops the load, named} -setup {
    set saved $rules::source
    lappend rules::source TGO.z klayout
} -body {
    set synth::cell made_up
    rules::load $synthtest::tech $kit_json
} -cleanup {
    set rules::source $saved
} -returnCodes error -match glob -result {*rule TGO.z is missing from *sg13g2_tech_default.json}

test rules-doubled-unequal-stops {two thick-oxide statements under one name with different values stop} -body {
    rules::read_magic [synthtest::case doubled_rule.tech]
} -returnCodes error -match glob -result {*rule Act.a has two values in *doubled_rule.tech: 150 and 160}

test rules-doubled-equal-reads {two thick-oxide statements under one name with one value read as that value} -body {
    dict get [rules::read_magic [synthtest::case same_rule.tech]] Act.a
} -result 150

# Names and sources
test rules-composite-name-filed-apart {"pSD.i1 + pSD.d1" keeps its own value apart from pSD.i1} -body {
    set found [rules::read_magic $synthtest::tech]
    list [dict get $found {pSD.i1 + pSD.d1}] [dict get $found pSD.i1]
} -result {430 400}

test rules-every-asked-rule-has-source {the source table names magic or klayout for every rule the stages ask for} -body {
    set asked [asked_rules {row draw place route synth}]
    set lacking {}
    foreach name $asked {
        if {![dict exists $rules::source $name] || [dict get $rules::source $name] ni {magic klayout}} {
            lappend lacking $name
        }
    }
    list [expr {"Gat.b1" in $asked && "Cnd.d" in $asked && {V1.a + 2 * M2.c} in $asked}] $lacking
} -result {1 {}}

test rules-origin-follows-table {every loaded rule has the value of the file the table names} -body {
    set synth::cell origin
    rules::load $synthtest::tech $kit_json
    set from(magic) [rules::read_magic $synthtest::tech]
    set from(klayout) [rules::read_klayout $kit_json]
    set wrong {}
    foreach {name where} $rules::source {
        if {[dict get $rules::origin $name] ne $where
                || [rules::get $name] != [dict get $from($where) $name]} {
            lappend wrong $name
        }
    }
    list [dict get $rules::origin TGO.a] [dict get $rules::origin Cnt.f] $wrong
} -result {klayout magic {}}

test rules-klayout-edit-moves-klayout-rules-only {a KLayout value change reaches TGO.a and TGO.c, not Cnt.f} -setup {
    set json [makeFile [synthtest::read_file $kit_json] edited_rules.json]
    synthtest::edit_once $json {"Cnt_f": 0.11} {"Cnt_f": 0.09}
    synthtest::edit_once $json {"TGO_a": 0.27} {"TGO_a": 0.3}
    synthtest::edit_once $json {"TGO_c": 0.34} {"TGO_c": 0.35}
} -body {
    set synth::cell klayout_edit
    rules::load $synthtest::tech $json
    list [rules::get Cnt.f] [rules::get TGO.a] [rules::get TGO.c]
} -result {110 300 350}

# Kit and Magic's tech
proc check_kit_with {pdk_root techname techfile} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $pdk_root
    set synth::cell kit
    try {
        rules::check_kit $techname $techfile
        return passed
    } finally {
        set ::env(PDK_ROOT) $saved
    }
}

test rules-kit-and-tech-pass {the kit's folder and the kit's tech pass} -body {
    check_kit_with $::env(PDK_ROOT) ihp-sg13g2 $synthtest::tech
} -result passed

test rules-kit-copy-tech-passes {a copy of the kit's tech, as the relaxed-spacing fault loads, passes} -body {
    check_kit_with $::env(PDK_ROOT) ihp-sg13g2 /elsewhere/magic/ihp-sg13g2.tech
} -result passed

test rules-no-kit-folder-stops {PDK_ROOT at a folder without the kit stops, naming the folder looked for} -body {
    check_kit_with [makeDirectory nokit] ihp-sg13g2 $synthtest::tech
} -returnCodes error -match glob -result {synth kit: rules: no kit folder */nokit/ihp-sg13g2 under PDK_ROOT}

test rules-other-tech-stops {Magic's minimum tech stops, naming the tech and the kit's start-up file} -body {
    check_kit_with $::env(PDK_ROOT) minimum /usr/local/lib/magic/sys/minimum.tech
} -returnCodes error -result "synth kit: rules: Magic has loaded the tech minimum (/usr/local/lib/magic/sys/minimum.tech), not ihp-sg13g2 from the kit's start-up file $synthtest::magicrc"

test rules-no-kit-and-other-tech-stop {without the kit and with another tech, both are named} -body {
    check_kit_with [makeDirectory nokit] minimum /usr/local/lib/magic/sys/minimum.tech
} -returnCodes error -match glob -result {synth kit: rules: no kit folder */nokit/ihp-sg13g2 under PDK_ROOT, and Magic has loaded the tech minimum (*), not ihp-sg13g2 from the kit's start-up file */nokit/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc}

# Statements on types we never draw
test rules-thick-oxide-cnt-f-lowered {lowering only the thick-oxide Cnt.f statement gives the lower value and no stop} -setup {
    set copy [synthtest::kit_copy lowered_cnt_f]
    synthtest::edit_once [file join $copy ihp-sg13g2-drc.tech] \
        {spacing (hvndc,hvnsc,hvpdc,hvpsc)/a *poly,allfets 110} \
        {spacing (hvndc,hvnsc,hvpdc,hvpsc)/a *poly,allfets 100}
} -body {
    set synth::cell lowered_cnt_f
    rules::load [file join $copy ihp-sg13g2.tech] $kit_json
    rules::get Cnt.f
} -result 100

test rules-thin-oxide-cnt-f-ignored {lowering only the thin-oxide Cnt.f statement leaves the value} -setup {
    set copy [synthtest::kit_copy lowered_lv_cnt_f]
    synthtest::edit_once [file join $copy ihp-sg13g2-drc.tech] \
        {spacing (ndc,nsc,pdc,psc,ndic,pdic)/a *poly,allfets 110} \
        {spacing (ndc,nsc,pdc,psc,ndic,pdic)/a *poly,allfets 100}
} -body {
    set synth::cell lowered_lv_cnt_f
    rules::load [file join $copy ihp-sg13g2.tech] $kit_json
    rules::get Cnt.f
} -result 110

cleanupTests
