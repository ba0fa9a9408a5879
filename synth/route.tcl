# The router is a negotiated-congestion maze router on a grid of Metal1 and Metal2
# nodes, at the site pitch across and the track pitch up. Each net joins its terminal
# groups (a gate's channel nodes, a region's contact nodes, a rail) one at a time,
# by a Dijkstra search from the tree built so far. Rounds repeat in a fixed net order
# with growing penalties on shared nodes, until no node is shared or the round limit
# is reached.

namespace eval route {
    variable round_limit 40
    variable columns
    variable tracks
    variable heap_keys
    variable heap_values
}

proc route::fail {message} {
    synth::fail route $message
}

proc route::node {layer x y} {
    variable columns
    variable tracks
    return [expr {(($layer * ($columns + 2)) + $x) * ($tracks + 1) + $y}]
}

proc route::coordinates {id} {
    variable columns
    variable tracks
    set y [expr {$id % ($tracks + 1)}]
    set rest [expr {$id / ($tracks + 1)}]
    return [list [expr {$rest / ($columns + 2)}] [expr {$rest % ($columns + 2)}] $y]
}

proc route::heap_push {key value} {
    variable heap_keys
    variable heap_values
    lappend heap_keys $key
    lappend heap_values $value
    set index [expr {[llength $heap_keys] - 1}]
    while {$index > 0} {
        set parent [expr {($index - 1) / 2}]
        if {[lindex $heap_keys $parent] <= $key} {
            break
        }
        lset heap_keys $index [lindex $heap_keys $parent]
        lset heap_values $index [lindex $heap_values $parent]
        set index $parent
    }
    lset heap_keys $index $key
    lset heap_values $index $value
}

proc route::heap_pop {} {
    variable heap_keys
    variable heap_values
    set top [list [lindex $heap_keys 0] [lindex $heap_values 0]]
    set last_key [lindex $heap_keys end]
    set last_value [lindex $heap_values end]
    set heap_keys [lreplace $heap_keys end end]
    set heap_values [lreplace $heap_values end end]
    set size [llength $heap_keys]
    if {$size == 0} {
        return $top
    }
    set index 0
    while {1} {
        set child [expr {2 * $index + 1}]
        if {$child >= $size} {
            break
        }
        if {$child + 1 < $size && [lindex $heap_keys [expr {$child + 1}]] < [lindex $heap_keys $child]} {
            incr child
        }
        if {[lindex $heap_keys $child] >= $last_key} {
            break
        }
        lset heap_keys $index [lindex $heap_keys $child]
        lset heap_values $index [lindex $heap_values $child]
        set index $child
    }
    lset heap_keys $index $last_key
    lset heap_values $index $last_value
    return $top
}

# Terminal groups as {net {{kind where candidates} ...}}
proc route::groups {placement netlist} {
    set rail_only [row::get rail_only]
    set channel [row::get channel]
    set groups {}
    dict for {slot column} [dict get $placement slots] {
        set candidates {}
        foreach track $channel {
            lappend candidates [node 0 $slot $track]
        }
        dict lappend groups [dict get $column gate] [list gate $slot $candidates]
    }
    set index 0
    foreach region [dict get $placement regions] {
        if {[dict get $region contact]} {
            set net [dict get $region net]
            set candidates {}
            foreach track [contact_tracks $region] {
                if {[dict exists $rail_only $track] && [dict get $rail_only $track] ne $net} {
                    continue
                }
                foreach slot [dict get $region slots] {
                    lappend candidates [node 0 $slot $track]
                }
            }
            if {[llength $candidates] == 0} {
                fail "region of net $net at slot [lindex [dict get $region slots] 0] has no contact node"
            }
            dict lappend groups $net [list region $index $candidates]
        }
        incr index
    }
    return $groups
}

# Contact tracks within every gate's width
proc route::contact_tracks {region} {
    set reach [expr {[rules::get Cnt.a] / 2 + [rules::get Cnt.c]}]
    set height [dict get $region contact_height]
    if {[dict get $region row] eq "n"} {
        set top [row::get nmos_top]
        set bottom [expr {$top - $height}]
    } else {
        set bottom [row::get pmos_bottom]
        set top [expr {$bottom + $height}]
    }
    return [row::tracks_within $bottom $top $reach]
}

# Links as {id kind}, kind 0 for a plain step, 1 for a Via1, 2 for Metal2 across
proc route::neighbours {id} {
    variable columns
    variable tracks
    lassign [coordinates $id] layer x y
    set result {}
    if {$layer == 0} {
        foreach {dx dy} {-1 0 1 0 0 -1 0 1} {
            set nx [expr {$x + $dx}]
            set ny [expr {$y + $dy}]
            if {$nx >= 1 && $nx <= $columns && $ny >= 0 && $ny <= $tracks} {
                lappend result [node 0 $nx $ny] 0
            }
        }
        if {$y >= 1 && $y < $tracks} {
            lappend result [node 1 $x $y] 1
        }
    } else {
        foreach dy {-1 1} {
            set ny [expr {$y + $dy}]
            if {$ny >= 1 && $ny < $tracks} {
                lappend result [node 1 $x $ny] 0
            }
        }
        foreach dx {-1 1} {
            set nx [expr {$x + $dx}]
            if {$nx >= 1 && $nx <= $columns} {
                lappend result [node 1 $nx $y] 2
            }
        }
        lappend result [node 0 $x $y] 1
    }
    return $result
}

# Other nets on a node. A Metal2 node also counts the nodes above and below it,
# because Metal2 ends of two nets must be two tracks apart (M2.b).
proc route::others {id net} {
    variable usage
    set count 0
    set ids [list $id]
    if {[lindex [coordinates $id] 0] == 1} {
        lappend ids [expr {$id - 1}] [expr {$id + 1}]
    }
    foreach probe $ids {
        if {[info exists usage($probe)]} {
            foreach owner $usage($probe) {
                if {$owner ne $net} {
                    incr count
                }
            }
        }
    }
    return $count
}

proc route::allowed {id net} {
    variable forbidden
    if {[info exists forbidden($id)] && $forbidden($id) ne $net} {
        return 0
    }
    return 1
}

# Dijkstra search from the tree to an open group
proc route::search {net sources targets pressure no_via} {
    variable heap_keys
    variable heap_values
    variable history
    variable terminal
    variable links
    variable layer_size
    set heap_keys {}
    set heap_values {}
    array set cost {}
    array set from {}
    foreach id $sources {
        set cost($id) 0.0
        set from($id) -1
        heap_push 0.0 $id
    }
    while {[llength $heap_keys] > 0} {
        lassign [heap_pop] here id
        if {$here > $cost($id)} {
            continue
        }
        if {[dict exists $targets $id]} {
            set path [list $id]
            while {$from($id) >= 0} {
                set id $from($id)
                lappend path $id
            }
            return [lreverse $path]
        }
        foreach {next kind} $links($id) {
            if {![allowed $next $net]} {
                continue
            }
            if {$kind == 1 && ([dict exists $no_via $id] || [dict exists $no_via $next])} {
                continue
            }

            # A Metal2 step across has three times the base cost of one up or down,
            # because a run across blocks the vertical Metal2 tracks of the block router.
            set base [expr {$next >= $layer_size ? ($kind == 2 ? 6.0 : 2.0) : 1.0}]
            if {$kind == 1} {
                set base [expr {$base + 2.0}]
            }
            if {[info exists terminal($next)] && ![dict exists $targets $next]} {
                set base [expr {$base + 1.0}]
            }

            # Negotiated cost
            set step [expr {($base + $history($next)) * (1.0 + $pressure * [others $next $net])}]
            set total [expr {$here + $step}]
            if {![info exists cost($next)] || $total < $cost($next)} {
                set cost($next) $total
                set from($next) $id
                heap_push $total $next
            }
        }
    }
    return {}
}

# One net as {nodes edges contacts}
proc route::net {net groups pressure} {
    variable rails
    variable layer_size
    set nodes {}
    set edges {}
    set contacts {}
    set open {}
    set index 0
    foreach group $groups {
        dict set open $index $group
        incr index
    }
    if {[dict exists $rails $net]} {
        set tree [dict get $rails $net]
        set previous ""
        foreach id $tree {
            dict set nodes $id 1
            if {$previous ne ""} {
                lappend edges [list $previous $id]
            }
            set previous $id
        }
        if {[dict size $open] == 0} {
            return [list $nodes $edges $contacts]
        }
    } else {
        set first [dict get $open 0]
        dict unset open 0
        set tree [lindex $first 2]
        set seed [list 0 $first]
    }
    if {[dict size $open] == 0} {
        # A lone group takes its least loaded node
        set best ""
        foreach id $tree {
            set load [others $id $net]
            if {$best eq "" || $load < $best_load} {
                set best $id
                set best_load $load
            }
        }
        return [list [dict create $best 1] {} [dict create $best [lrange $first 0 1]]]
    }
    set vias {}
    while {[dict size $open] > 0} {
        # Contacts and Via1 kept apart
        set targets {}
        set no_via $contacts
        dict for {index group} $open {
            foreach id [lindex $group 2] {
                if {![dict exists $vias $id]} {
                    dict set targets $id $index
                    dict set no_via $id 1
                }
            }
        }
        if {[info exists seed]} {
            foreach id $tree {
                dict set no_via $id 1
            }
        }

        set path [search $net $tree $targets $pressure $no_via]
        if {$path eq ""} {
            fail "net $net can't reach its terminals"
        }
        if {[info exists seed]} {
            dict set contacts [lindex $path 0] [lrange [lindex $seed 1] 0 1]
            set tree {}
            unset seed
        }
        set previous ""
        foreach id $path {
            dict set nodes $id 1
            lappend tree $id
            if {$previous ne ""} {
                lappend edges [list $previous $id]
                if {($previous >= $layer_size) != ($id >= $layer_size)} {
                    dict set vias [expr {$id % $layer_size}] 1
                }
            }
            set previous $id
        }
        set end [lindex $path end]
        set index [dict get $targets $end]
        dict set contacts $end [lrange [dict get $open $index] 0 1]
        dict unset open $index
    }
    return [list $nodes $edges $contacts]
}

proc route::occupy {net nodes sign} {
    variable usage
    foreach id [dict keys $nodes] {
        if {$sign > 0} {
            lappend usage($id) $net
        } else {
            set position [lsearch -exact $usage($id) $net]
            set usage($id) [lreplace $usage($id) $position $position]
        }
    }
}

proc route::conflicts {} {
    variable usage
    set shared {}
    foreach id [array names usage] {
        set owners [lsort -unique $usage($id)]
        if {[lindex [coordinates $id] 0] == 1} {
            foreach probe [list [expr {$id + 1}]] {
                if {[info exists usage($probe)]} {
                    foreach owner [lsort -unique $usage($probe)] {
                        if {$owner ni $owners} {
                            lappend owners $owner
                        }
                    }
                }
            }
        }
        if {[llength $owners] > 1} {
            dict set shared $id $owners
        }
    }
    return $shared
}

# Every net, in negotiation rounds
proc route::run {placement netlist} {
    variable columns [dict get $placement last_slot]
    variable tracks [row::get tracks]
    variable round_limit
    variable usage
    variable history
    variable forbidden
    variable terminal
    variable links
    variable rails
    variable layer_size [expr {($columns + 2) * ($tracks + 1)}]
    array unset usage
    array unset history
    array unset forbidden
    array unset terminal
    array unset links
    array set usage {}

    # Grid and rails
    for {set id 0} {$id < 2 * $layer_size} {incr id} {
        set history($id) 0.0
        set links($id) [neighbours $id]
    }
    set rails [dict create VSS {} VDD {}]
    for {set x 1} {$x <= $columns} {incr x} {
        dict lappend rails VSS [node 0 $x 0]
        dict lappend rails VDD [node 0 $x $tracks]
        set forbidden([node 0 $x 0]) VSS
        set forbidden([node 0 $x $tracks]) VDD
    }
    dict for {track owner} [row::get rail_only] {
        for {set x 1} {$x <= $columns} {incr x} {
            set forbidden([node 0 $x $track]) $owner
        }
    }

    if {$round_limit < 1} {
        fail "the round limit is $round_limit; it must be 1 or more"
    }

    # Terminals
    set groups [groups $placement $netlist]
    dict for {net list} $groups {
        foreach group $list {
            foreach id [lindex $group 2] {
                set terminal($id) $net
            }
        }
    }

    # Rounds
    set order [net_order $groups $netlist]
    set routes {}
    set pressure 0.5
    for {set round 1} {$round <= $round_limit} {incr round} {
        foreach net $order {
            if {[dict exists $routes $net]} {
                occupy $net [lindex [dict get $routes $net] 0] -1
            }
            dict set routes $net [net $net [dict get $groups $net] $pressure]
            occupy $net [lindex [dict get $routes $net] 0] 1
        }
        set shared [conflicts]
        if {[dict size $shared] == 0} {
            return [finish $routes $groups $placement $netlist $round]
        }
        dict for {id owners} $shared {
            set history($id) [expr {$history($id) + 1.0}]
        }
        set pressure [expr {$pressure * 1.6}]
    }

    # Nets still sharing
    set nets {}
    dict for {id owners} $shared {
        foreach owner $owners {
            dict set nets $owner 1
        }
    }
    fail "nets [lsort [dict keys $nets]] still share nodes after $round_limit rounds"
}

# Ports first, then netlist order
proc route::net_order {groups netlist} {
    set order {}
    foreach net [concat [dict get $netlist ports] [lmap device [dict get $netlist devices] {
            list [dict get $device drain] [dict get $device gate] [dict get $device source]}]] {
        foreach name $net {
            if {[dict exists $groups $name] && $name ni $order} {
                lappend order $name
            }
        }
    }
    return $order
}

proc route::free {id} {
    variable usage
    variable forbidden
    return [expr {(![info exists usage($id)] || [llength $usage($id)] == 0) && ![info exists forbidden($id)]}]
}

proc route::free_m2 {id net} {
    return [expr {[others $id $net] == 0}]
}

# Extra contacts, Metal1 area and pins
proc route::finish {routes groups placement netlist rounds} {
    variable tracks
    variable usage
    variable layer_size

    # More contacts along each region
    set result {}
    dict for {net route} $routes {
        lassign $route nodes edges contacts
        dict for {id where} $contacts {
            if {[lindex $where 0] ne "region"} {
                continue
            }
            set group_nodes {}
            foreach group [dict get $groups $net] {
                if {[lrange $group 0 1] eq $where} {
                    set group_nodes [lindex $group 2]
                }
            }
            foreach step {-1 1} {
                set current $id
                while {1} {
                    set next [expr {$current + $step}]
                    if {$next ni $group_nodes || ![free $next]} {
                        break
                    }
                    dict set nodes $next 1
                    dict set contacts $next $where
                    lappend edges [list $current $next]
                    lappend usage($next) $net
                    set current $next
                }
            }
        }
        dict set result $net [list $nodes $edges $contacts]
    }

    # One-node Metal1 pieces grown (M1.d)
    dict for {net route} $result {
        lassign $route nodes edges contacts
        foreach piece [m1_pieces $nodes $edges] {
            if {[llength $piece] > 1} {
                continue
            }
            set id [lindex $piece 0]
            set grown 0
            foreach step [list 1 -1 [expr {$tracks + 1}] [expr {-$tracks - 1}]] {
                set next [expr {$id + $step}]
                if {[same_layer_neighbour $id $next] && [free $next]} {
                    dict set nodes $next 1
                    lappend edges [list $id $next]
                    lappend usage($next) $net
                    set grown 1
                    break
                }
            }
            if {!$grown} {
                fail "net $net has a one-node Metal1 piece with no free neighbour (M1.d)"
            }
        }
        dict set result $net [list $nodes $edges $contacts]
    }

    # Every pin needs a Metal1 node without a contact and with Metal2 room for a Via1,
    # because the block router reaches the pin through a Via1.
    set pins {}
    foreach port [dict get $netlist ports] {
        if {$port in {VDD VSS}} {
            continue
        }
        lassign [dict get $result $port] nodes edges contacts
        set pin ""
        foreach id [lsort -integer [dict keys $nodes]] {
            if {$id < $layer_size && ![dict exists $contacts $id] && [pin_room $id $port]} {
                set pin $id
                break
            }
        }
        if {$pin eq ""} {
            foreach id [lsort -integer [dict keys $nodes]] {
                if {$id >= $layer_size} continue
                foreach step [list 1 -1 [expr {$tracks + 1}] [expr {-$tracks - 1}]] {
                    set next [expr {$id + $step}]
                    if {[same_layer_neighbour $id $next] && [free $next] && [pin_room $next $port]} {
                        dict set nodes $next 1
                        lappend edges [list $id $next]
                        lappend usage($next) $port
                        set pin $next
                        break
                    }
                }
                if {$pin ne ""} break
            }
        }
        if {$pin eq ""} {
            fail "pin $port has no node with room for a Via1"
        }
        dict set pins $port $pin
        dict set result $port [list $nodes $edges $contacts]
    }
    return [dict create columns [dict get $placement last_slot] tracks $tracks \
        routes $result pins $pins rounds $rounds]
}

proc route::same_layer_neighbour {id next} {
    variable columns
    variable tracks
    if {$next < 0} {
        return 0
    }
    lassign [coordinates $id] layer x y
    lassign [coordinates $next] next_layer next_x next_y
    if {$layer != 0 || $next_layer != 0} {
        return 0
    }
    if {$next_x < 1 || $next_x > $columns || $next_y < 0 || $next_y > $tracks} {
        return 0
    }
    return [expr {abs($next_x - $x) + abs($next_y - $y) == 1}]
}

proc route::pin_room {id net} {
    variable layer_size
    variable tracks
    lassign [coordinates $id] layer x y
    if {$y < 1 || $y >= $tracks} {
        return 0
    }
    if {[dict exists [row::get rail_only] $y]} {
        return 0
    }
    return [free_m2 [expr {$id + $layer_size}] $net]
}

# Connected Metal1 pieces
proc route::m1_pieces {nodes edges} {
    variable layer_size
    array set parent {}
    foreach id [dict keys $nodes] {
        if {$id < $layer_size} {
            set parent($id) $id
        }
    }
    foreach edge $edges {
        lassign $edge a b
        if {$a < $layer_size && $b < $layer_size} {
            set parent([synth::find_root parent $a]) [synth::find_root parent $b]
        }
    }
    set pieces {}
    foreach id [lsort -integer [array names parent]] {
        dict lappend pieces [synth::find_root parent $id] $id
    }
    return [dict values $pieces]
}
