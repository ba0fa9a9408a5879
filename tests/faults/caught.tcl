# Stand-in for signoff's fault verdict while unbuilt cells leave errors in drc:
# the fault run must fail CHECK on CELL by RULE where the clean run passed CELL.
# tclsh tests/faults/caught.tcl FAULT_REPORT CLEAN_REPORT CHECK CELL RULE

package require json

proc items {path check} {
    if {![file readable $path]} {
        error "no report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} report]} {
        error "$path is not a signoff report: $report"
    }
    if {![dict exists $report checks $check items]} {
        error "$path has no $check check"
    }
    set result {}
    foreach item [dict get $report checks $check items] {
        if {![dict exists $item name] || ![dict exists $item status]} {
            error "$path has an item without name or status in $check"
        }
        dict set result [dict get $item name] [dict get $item status]
    }
    return $result
}

proc caught {fault_report clean_report check cell rule} {
    set clean [items $clean_report $check]
    if {![dict exists $clean $cell] || [dict get $clean $cell] ne "pass"} {
        error "$cell does not pass $check in the clean run"
    }
    set fault [items $fault_report $check]
    set name $cell/$rule
    if {![dict exists $fault $name] || [dict get $fault $name] ne "fail"} {
        error "the fault run does not fail $check on $name"
    }
    return "caught: $check fails $name, which passes without the fault"
}

if {[info exists argv0] && [file tail $argv0] eq "caught.tcl"} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh tests/faults/caught.tcl FAULT_REPORT CLEAN_REPORT CHECK CELL RULE"
        exit 2
    }
    if {[catch {caught {*}$argv} message]} {
        puts stderr "fault not caught: $message"
        exit 1
    }
    puts $message
}
