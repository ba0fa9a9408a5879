# The cell being built, named in every stage's messages

namespace eval synth {
    variable cell ""
}

proc synth::fail {stage message} {
    variable cell
    error "synth $cell: $stage: $message"
}
