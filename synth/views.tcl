# Views: the cell's .mag, GDS and LEF, written only after every stage has passed.

namespace eval views {}

proc views::paths {root cellname} {
    return [list \
        [file join $root build mag $cellname.mag] \
        [file join $root build gds $cellname.gds] \
        [file join $root build lef $cellname.lef]]
}

proc views::remove {root cellname} {
    foreach path [paths $root $cellname] {
        file delete -force $path
    }
}

proc views::write {root cellname} {
    lassign [paths $root $cellname] mag gds lef
    foreach path [list $mag $gds $lef] {
        file mkdir [file dirname $path]
    }
    gds write $gds
    lef write $lef -nomaster
    # save renames the cell after its path, so it comes last
    save [file rootname $mag]
    foreach path [list $mag $gds $lef] {
        if {![file exists $path]} {
            error "synth $cellname: views: $path was not written"
        }
    }
}
