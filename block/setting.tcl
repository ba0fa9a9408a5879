# Design settings from the environment, read by the block's map, flow and timing scripts

# An unset or empty variable takes the default, as in OpenROAD-flow-scripts
proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}
