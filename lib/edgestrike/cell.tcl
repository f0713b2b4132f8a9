# ----------------------------------------------------------------------------
# cell.tcl  cell loading, device roles and struck node
# ----------------------------------------------------------------------------
namespace eval ed::cell {
    variable required {
        name class clock pins supplies constrained side group storage levels roles aliases
    }
}

# ============================================================================
# Cell loading
# ============================================================================

proc ed::cell {name args} {
    set options [ed::util::options $args {node auto netlist {} kind plain table {}} ed::cell]
    set short [ed::util::shortname $name]
    set full [ed::util::fullname $name]
    set kind [ed::util::oneof [dict get $options kind] {plain extracted} "netlist kind"]

    # Role table, which a resized copy takes from its original
    set original [ed::cell::original $short]
    set originalfull [ed::util::fullname $original]
    set tablepath [dict get $options table]
    if {$tablepath eq ""} {
        set tablepath [ed::cell::tablepath $original]
    }
    set table [ed::cell::table [file normalize $tablepath]]
    if {[dict get $table name] ne $originalfull} {
        ed::util::fail "role table $tablepath is for [dict get $table name], not $originalfull"
    }

    # Netlist
    set path [dict get $options netlist]
    if {$path eq ""} {
        if {$kind ne "plain"} {
            ed::util::fail "ed::cell: -kind $kind needs -netlist"
        }
        set path [dict get [ed::util::state kit] spice]
        if {$original ne $short} {
            set path [file join [ed::resize::folder] $full.spice]
        }
    }
    set path [file normalize $path]
    set netlist [ed::netlist::read $path $full]

    # Ports against the table's pins and supplies
    set known [lmap pin [concat [dict keys [dict get $table pins]] [dict keys [dict get $table supplies]]] {
        ed::util::netkey $pin
    }]
    set ports [lmap port [dict get $netlist ports] {ed::util::netkey $port}]
    foreach port [dict get $netlist ports] {
        if {[ed::util::netkey $port] ni $known} {
            ed::util::fail "port $port of $full is neither a pin nor a supply of role table $tablepath"
        }
    }
    foreach pin [dict keys [dict get $table pins]] {
        if {[ed::util::netkey $pin] ni $ports} {
            ed::util::fail "pin $pin of role table $tablepath is not a port of $full in $path"
        }
    }

    # Plain twin of an extracted netlist
    set plain {}
    if {$kind eq "extracted"} {
        set plainpath [file normalize [dict get [ed::util::state kit] spice]]
        set plain [ed::netlist::read $plainpath $originalfull]
    }

    # Roles and named nets
    set roles [ed::cell::resolve $table $netlist $plain]
    if {$plain ne ""} {
        ed::cell::counts $netlist $path $plain $plainpath
    }
    set storage [dict create]
    dict for {key net} [dict get $table storage] {
        dict set storage $key [ed::cell::spelling $netlist $net "role table $tablepath, storage $key"]
    }
    set levels [dict create]
    dict for {net level} [dict get $table levels] {
        dict set levels [ed::cell::spelling $netlist $net "role table $tablepath, levels"] $level
    }

    # Struck node
    set node [dict get $options node]
    if {$node eq "auto"} {
        set node [dict get [ed::cell::structure $table $netlist] node]
        if {[ed::util::netkey $node] ne [ed::util::netkey [dict get $storage master]]} {
            ed::util::fail "-node auto finds $node as the master storage node of $full, but role table $tablepath names [dict get $storage master]"
        }
        if {$plain ne ""} {
            ed::cell::samenode $table $netlist $plain
        }
    } else {
        set node [ed::cell::internal $netlist $node $short]
    }

    # Subcircuit file for the decks
    set subckt [file join [ed::cell::folder] $kind $full.spice]
    ed::util::writefile $subckt "[dict get $netlist text]\n"

    set cell [dict create \
        name    $full \
        short   $short \
        kind    $kind \
        netlist $path \
        subckt  $subckt \
        ports   [dict get $netlist ports] \
        devices [dict get $netlist devices] \
        nets    [dict get $netlist nets] \
        table   $table \
        roles   $roles \
        node    $node \
        storage $storage \
        levels  $levels]

    # Session state keeps the other cells
    if {[catch {ed::util::state cells} cells]} {
        set cells [dict create]
    }
    dict set cells $short $cell
    ed::util::setstate cells $cells
    return $cell
}

# ============================================================================
# Role tables
# ============================================================================

# Folder of the subcircuit files that decks include; a bench sets its own
proc ed::cell::folder {} {
    variable folder
    if {![info exists folder] || $folder eq ""} {
        return [file join $::ed::root build netlists]
    }
    return $folder
}

# A resized copy names its original, which holds the role table
proc ed::cell::original {short} {
    if {[file exists [file join $::ed::root cells $short.tcl]]} {
        return $short
    }
    set original [ed::resize::origin $short]
    if {$original eq ""} {
        return $short
    }
    return $original
}

proc ed::cell::tablepath {short} {
    set path [file join $::ed::root cells $short.tcl]
    if {![file exists $path]} {
        set known [lmap item [glob -nocomplain -directory [file join $::ed::root cells] *.tcl] {
            file rootname [file tail $item]
        }]
        ed::util::fail "unknown cell '$short'; cells with role tables: [join [lsort $known] {, }]"
    }
    return $path
}

# A role table is a dict literal, and lines starting with '#' are comments
proc ed::cell::table {path} {
    variable required
    if {![file isfile $path] || ![file readable $path]} {
        ed::util::fail "role table $path cannot be read"
    }
    set kept {}
    foreach line [split [ed::util::readfile $path] \n] {
        if {[string index [string trimleft $line] 0] ne "#"} {
            lappend kept $line
        }
    }
    set table [join $kept \n]
    if {[catch {dict size $table}]} {
        ed::util::fail "role table $path is not a Tcl dict"
    }
    foreach key $required {
        if {![dict exists $table $key]} {
            ed::util::fail "role table $path lacks '$key'"
        }
    }

    # Shapes the later stages rely on
    set clock [dict get $table clock]
    if {[catch {dict get $clock pin}] || [catch {dict get $clock edge} edge] || $edge ni {rise fall}} {
        ed::util::fail "role table $path: clock must be {pin NAME edge rise|fall}, got '$clock'"
    }
    if {[catch {dict get $table storage master}]} {
        ed::util::fail "role table $path: storage must name a master net"
    }
    if {[catch {dict size [dict get $table levels]}]} {
        ed::util::fail "role table $path: levels must be a dict of net and level"
    }
    if {[catch {dict size [dict get $table roles]}] || [catch {dict size [dict get $table aliases]}]} {
        ed::util::fail "role table $path: roles and aliases must be dicts"
    }
    dict for {role specs} [dict get $table roles] {
        if {![llength $specs]} {
            ed::util::fail "role table $path: role $role names no device"
        }
        foreach spec $specs {
            spec $path $role $spec
        }
    }
    dict for {alias spec} [dict get $table aliases] {
        spec $path $alias $spec
    }
    set power 0
    set ground 0
    dict for {pin attributes} [dict get $table supplies] {
        if {[catch {dict get $attributes pg_type} type]} {
            ed::util::fail "role table $path: supply $pin has no pg_type"
        }
        incr power [expr {$type eq "primary_power"}]
        incr ground [expr {$type eq "primary_ground"}]
    }
    if {!$power || !$ground} {
        ed::util::fail "role table $path: supplies need a primary_power and a primary_ground pin"
    }
    return $table
}

# A device is named by gate net, unordered diffusion pair and model family
proc ed::cell::spec {path role spec} {
    if {[catch {dict size $spec}] || ![dict exists $spec gate] || ![dict exists $spec diff]
            || ![dict exists $spec family] || [llength [dict get $spec diff]] != 2} {
        ed::util::fail "role table $path: device of role $role must be {gate NET diff {NET NET} family FAMILY}, got '$spec'"
    }
}

# ============================================================================
# Role resolution
# ============================================================================

# Returns role -> instance names, with aliases resolved as roles of one
# device. Given a second netlist, every role must resolve to as many devices
# on both.
proc ed::cell::resolve {table netlist {other {}}} {
    set roles [dict create]
    dict for {role specs} [dict get $table roles] {
        set names {}
        foreach spec $specs {
            foreach name [match $netlist $role $spec] {
                if {$name ni $names} {
                    lappend names $name
                }
            }
        }
        dict set roles $role $names
    }
    dict for {alias spec} [dict get $table aliases] {
        dict set roles $alias [match $netlist $alias $spec]
    }

    if {$other ne ""} {
        set others [resolve $table $other]
        dict for {role names} $roles {
            set theirs [dict get $others $role]
            if {[llength $names] != [llength $theirs]} {
                ed::util::fail "role $role resolves to [llength $names] devices on [dict get $netlist name] ([join $names { }]) and [llength $theirs] on the other netlist ([join $theirs { }])"
            }
        }
    }
    return $roles
}

proc ed::cell::match {netlist role spec} {
    set gate [ed::util::netkey [dict get $spec gate]]
    set diff [lsort [lmap net [dict get $spec diff] {ed::util::netkey $net}]]
    set family [string tolower [dict get $spec family]]
    set names {}
    foreach device [dict get $netlist devices] {
        if {[ed::util::netkey [dict get $device gate]] ne $gate || [dict get $device family] ne $family} {
            continue
        }
        set pair [lsort [list [ed::util::netkey [dict get $device drain]] [ed::util::netkey [dict get $device source]]]]
        if {$pair eq $diff} {
            lappend names [dict get $device name]
        }
    }
    if {![llength $names]} {
        ed::util::fail "role $role resolves to no device of [dict get $netlist name]: nothing matches {$spec}"
    }
    return $names
}

# Plain and extracted netlists of one cell hold the same devices
proc ed::cell::counts {netlist path plain plainpath} {
    set ours [llength [dict get $netlist devices]]
    set theirs [llength [dict get $plain devices]]
    if {$ours != $theirs} {
        ed::util::fail "[dict get $netlist name] has $ours devices in $path and $theirs in the plain netlist $plainpath"
    }
}

proc ed::cell::samenode {table netlist plain} {
    set ours [dict get [structure $table $netlist] node]
    set theirs [dict get [structure $table $plain] node]
    if {[ed::util::netkey $ours] ne [ed::util::netkey $theirs]} {
        ed::util::fail "-node auto finds $ours as the master storage node of [dict get $netlist name] on the extracted netlist but $theirs on the plain netlist"
    }
    return $ours
}

# ============================================================================
# Net names
# ============================================================================

# The netlist's own spelling of a net named in a role table
proc ed::cell::spelling {netlist net where} {
    set key [ed::util::netkey $net]
    foreach candidate [dict get $netlist nets] {
        if {[ed::util::netkey $candidate] eq $key} {
            return $candidate
        }
    }
    ed::util::fail "$where: net $net is not an internal net of [dict get $netlist name]"
}

proc ed::cell::internal {netlist net short} {
    set key [ed::util::netkey $net]
    foreach candidate [dict get $netlist nets] {
        if {[ed::util::netkey $candidate] eq $key} {
            return $candidate
        }
    }
    set nets [lsort -dictionary [dict get $netlist nets]]
    set shown [lrange $nets 0 5]
    if {[llength $nets] > 6} {
        lappend shown "... ([llength $nets] in all)"
    }
    ed::util::fail "unknown net '$net' for $short; accepted: internal nets such as [join $shown {, }]"
}

# ============================================================================
# Storage node by structure
# ============================================================================

# Power and ground pins of the role table
proc ed::cell::rails {table} {
    set power {}
    set ground {}
    dict for {pin attributes} [dict get $table supplies] {
        switch -- [dict get $attributes pg_type] {
            primary_power  { lappend power [ed::util::netkey $pin] }
            primary_ground { lappend ground [ed::util::netkey $pin] }
        }
    }
    dict create power $power ground $ground
}

# Transistors as {name type gate drain source}, indexed by gate and by
# diffusion net, with the netlist's spelling of every net
proc ed::cell::transistors {netlist} {
    set parts {}
    set spelled [dict create]
    foreach device [dict get $netlist devices] {
        set family [dict get $device family]
        if {[string match *nfet* $family]} {
            set type n
        } elseif {[string match *pfet* $family]} {
            set type p
        } else {
            continue
        }
        foreach terminal {drain gate source} {
            dict set spelled [ed::util::netkey [dict get $device $terminal]] [dict get $device $terminal]
        }
        lappend parts [list [dict get $device name] $type \
            [ed::util::netkey [dict get $device gate]] \
            [ed::util::netkey [dict get $device drain]] \
            [ed::util::netkey [dict get $device source]]]
    }
    set bygate [dict create]
    set bydiff [dict create]
    set index 0
    foreach part $parts {
        lassign $part name type gate a b
        dict lappend bygate $gate $index
        dict lappend bydiff $a $index
        if {$b ne $a} {
            dict lappend bydiff $b $index
        }
        incr index
    }
    dict create parts $parts spelled $spelled bygate $bygate bydiff $bydiff
}

# Clock-derived nets through inverters, with parity to the clock pin
proc ed::cell::parity {parts bygate clockpin power ground rails} {
    set parity [dict create $clockpin 0]
    set queue [list $clockpin]
    while {[llength $queue]} {
        set queue [lassign $queue net]
        set outputs {n {} p {}}
        foreach index [lookup $bygate $net] {
            lassign [lindex $parts $index] name type gate a b
            set rail [expr {$type eq "n" ? $ground : $power}]
            if {$a in $rail && $b ni $rails} {
                dict lappend outputs $type $b
            } elseif {$b in $rail && $a ni $rails} {
                dict lappend outputs $type $a
            }
        }
        foreach output [dict get $outputs n] {
            if {$output in [dict get $outputs p] && ![dict exists $parity $output]} {
                dict set parity $output [expr {1 - [dict get $parity $net]}]
                lappend queue $output
            }
        }
    }
    return $parity
}

# Clock level at which each clocked transistor conducts
proc ed::cell::phase {parts parity} {
    set phase [dict create]
    set index 0
    foreach part $parts {
        lassign $part name type gate
        if {[dict exists $parity $gate]} {
            set level [dict get $parity $gate]
            dict set phase $index [expr {$type eq "n" ? 1 - $level : $level}]
        }
        incr index
    }
    return $phase
}

# Distance from the constrained pins, outside rails and clock nets
proc ed::cell::distance {parts bygate bydiff datapins rails parity} {
    set distance [dict create]
    foreach pin $datapins {
        dict set distance $pin 0
    }
    set queue $datapins
    while {[llength $queue]} {
        set queue [lassign $queue net]
        set next {}
        foreach index [lookup $bygate $net] {
            lappend next {*}[lrange [lindex $parts $index] 3 4]
        }
        foreach index [lookup $bydiff $net] {
            lassign [lindex $parts $index] name type gate a b
            lappend next [expr {$a eq $net ? $b : $a}]
        }
        foreach reached $next {
            if {$reached in $rails || [dict exists $parity $reached] || [dict exists $distance $reached]} {
                continue
            }
            dict set distance $reached [expr {[dict get $distance $net] + 1}]
            lappend queue $reached
        }
    }
    return $distance
}

# Transmission gates open before the edge
proc ed::cell::gates {parts phase rails before} {
    set stages {}
    set pairs [dict create]
    dict for {index level} $phase {
        lassign [lindex $parts $index] name type gate a b
        if {$level == $before && $a ni $rails && $b ni $rails && $a ne $b} {
            dict lappend pairs [lsort [list $a $b]] $index
        }
    }
    dict for {pair members} $pairs {
        set types [lsort -unique [lmap index $members {lindex $parts $index 1}]]
        set gates [lsort -unique [lmap index $members {lindex $parts $index 2}]]
        if {$types eq {n p} && [llength $gates] > 1} {
            lappend stages [dict create kind gate devices $members sides $pair internal {}]
        }
    }
    return $stages
}

# Clocked inverters open before the edge
proc ed::cell::inverters {parts bydiff phase rails ports power ground before} {
    set stages {}
    set stacks {n {} p {}}
    foreach output [dict keys $bydiff] {
        if {$output in $rails} {
            continue
        }
        foreach upper [dict get $bydiff $output] {
            lassign [lindex $parts $upper] name type gate a b
            set middle [expr {$a eq $output ? $b : $a}]
            if {$middle in $rails || $middle in $ports || [llength [lookup $bydiff $middle]] != 2} {
                continue
            }
            set lower [lindex [lsearch -all -inline -not [dict get $bydiff $middle] $upper] 0]
            lassign [lindex $parts $lower] - lowertype lowergate la lb
            set rail [expr {$type eq "n" ? $ground : $power}]
            if {$lowertype ne $type || ([expr {$la eq $middle ? $lb : $la}] ni $rail)} {
                continue
            }
            set clocked {}
            set plain {}
            foreach index [list $upper $lower] {
                if {![dict exists $phase $index]} {
                    lappend plain $index
                } elseif {[dict get $phase $index] == $before} {
                    lappend clocked $index
                }
            }
            if {[llength $clocked] == 1 && [llength $plain] == 1} {
                dict lappend stacks $type [list $output [lindex $parts [lindex $plain 0] 2] $upper $lower $middle]
            }
        }
    }
    foreach up [dict get $stacks p] {
        foreach down [dict get $stacks n] {
            lassign $up output input upper lower middle
            lassign $down downoutput downinput downupper downlower downmiddle
            if {$output eq $downoutput && $input eq $downinput} {
                lappend stages [dict create kind inverter devices [list $upper $lower $downupper $downlower] \
                    sides [list $input $output] internal [list $middle $downmiddle]]
            }
        }
    }
    return $stages
}

# Stages fed from outside their loop and held by a keeper, each with its
# input side and that side's distance from the constrained pins
proc ed::cell::candidates {stages parts bydiff phase rails ports distance before} {
    set found {}
    foreach stage $stages {
        set members [dict get $stage devices]
        lassign [dict get $stage sides] first second
        if {[dict get $stage kind] eq "inverter"} {
            set choices [list [list $first $second]]
        } else {
            set choices [list [list $first $second] [list $second $first]]
        }
        set held {}
        foreach choice $choices {
            lassign $choice input output
            if {![keeper $parts $bydiff $phase $rails $ports $members $output $before]} {
                continue
            }
            if {[feedback $parts $bydiff $members $input $output]} {
                continue
            }
            if {![dict exists $distance $input]} {
                continue
            }
            lappend held [list [dict get $distance $input] $input $output]
        }
        if {[llength $held] == 2} {
            # With both sides held, the side farther from the data stores
            set held [lrange [lsort -integer -index 0 $held] 0 0]
        }
        if {[llength $held]} {
            lassign [lindex $held 0] steps input output
            lappend found [dict merge $stage [dict create distance $steps input $input output $output]]
        }
    }
    return $found
}

# The candidate nearest the constrained pins, which no other may tie
proc ed::cell::nearest {found netlist spelled} {
    if {![llength $found]} {
        ed::util::fail "no clocked input stage held by a clocked keeper in [dict get $netlist name]"
    }
    set found [lmap stage [lsort -integer -index 0 [lmap stage $found {list [dict get $stage distance] $stage}]] {
        lindex $stage 1
    }]
    set best [lindex $found 0]
    foreach other [lrange $found 1 end] {
        if {[dict get $other distance] == [dict get $best distance] && [dict get $other output] ne [dict get $best output]} {
            ed::util::fail "input stage of [dict get $netlist name] is ambiguous: [dict get $spelled [dict get $best output]] and [dict get $spelled [dict get $other output]] lie equally near the constrained pins"
        }
    }
    return $best
}

# The master storage node is the output of the clocked input stage that is
# open before the active edge, fed from outside its own loop, held by a keeper
# that conducts in the other clock phase, and nearest the constrained pins.
# Nets and devices are taken by connection only, so names and the order of
# drain and source do not matter.
proc ed::cell::structure {table netlist} {
    set edge [dict get $table clock edge]
    set before [expr {$edge eq "rise" ? 0 : 1}]
    set clockpin [ed::util::netkey [dict get $table clock pin]]
    set datapins [lmap pin [dict get $table constrained] {ed::util::netkey $pin}]
    set ports [lmap port [dict get $netlist ports] {ed::util::netkey $port}]

    # Rails
    set supplies [rails $table]
    set power [dict get $supplies power]
    set ground [dict get $supplies ground]
    set rails [concat $power $ground]

    # Transistors by connection
    set connections [transistors $netlist]
    set parts [dict get $connections parts]
    set spelled [dict get $connections spelled]
    set bygate [dict get $connections bygate]
    set bydiff [dict get $connections bydiff]

    # Clock phases and distances
    set parity [parity $parts $bygate $clockpin $power $ground $rails]
    set phase [phase $parts $parity]
    set distance [distance $parts $bygate $bydiff $datapins $rails $parity]

    # Input stage
    set stages [gates $parts $phase $rails $before]
    lappend stages {*}[inverters $parts $bydiff $phase $rails $ports $power $ground $before]
    set found [candidates $stages $parts $bydiff $phase $rails $ports $distance $before]
    set best [nearest $found $netlist $spelled]

    # Results in the netlist's own spelling
    set inputs [list [dict get $best input]]
    lappend inputs {*}[dict get $best internal]
    dict create \
        node     [dict get $spelled [dict get $best output]] \
        kind     [dict get $best kind] \
        devices  [lmap index [dict get $best devices] {lindex $parts $index 0}] \
        inputs   [lmap net $inputs {dict get $spelled $net}] \
        clock    [lmap net [dict keys $parity] {expr {[dict exists $spelled $net] ? [dict get $spelled $net] : [continue]}}]
}

proc ed::cell::lookup {index key} {
    if {[dict exists $index $key]} {
        return [dict get $index $key]
    }
    return {}
}

# A path of at most three transistors from the net to a rail, outside the
# stage, through internal nets, with one transistor that conducts while the
# stage is closed.
proc ed::cell::keeper {parts bydiff phase rails ports members net before} {
    set paths [list [list $net 0 [list $net]]]
    for {set length 0} {$length < 3} {incr length} {
        set longer {}
        foreach path $paths {
            lassign $path end clocked visited
            foreach index [lookup $bydiff $end] {
                if {$index in $members} {
                    continue
                }
                lassign [lindex $parts $index] name type gate a b
                set reached [expr {$a eq $end ? $b : $a}]
                set closing [expr {$clocked || ([dict exists $phase $index] && [dict get $phase $index] != $before)}]
                if {$reached in $rails} {
                    if {$closing} {
                        return 1
                    }
                    continue
                }
                if {$reached in $ports || $reached in $visited} {
                    continue
                }
                lappend longer [list $reached $closing [concat $visited [list $reached]]]
            }
        }
        set paths $longer
    }
    return 0
}

# The input is driven by a transistor whose gate is the stage's own output
proc ed::cell::feedback {parts bydiff members input output} {
    foreach index [lookup $bydiff $input] {
        if {$index ni $members && [lindex $parts $index 2] eq $output} {
            return 1
        }
    }
    return 0
}

# ============================================================================
# Net roles
# ============================================================================

proc ed::nodes {name} {
    set short [ed::util::shortname $name]
    set cells [ed::util::state cells]
    if {![dict exists $cells $short]} {
        ed::util::fail "cell '$short' is not loaded; loaded cells: [join [dict keys $cells] {, }]"
    }
    set cell [dict get $cells $short]
    set table [dict get $cell table]

    # Roles by structure, then by table
    set labels [dict create]
    if {[catch {ed::cell::structure $table $cell} structure]} {
        set structure {clock {} inputs {}}
    }
    foreach net [dict get $structure clock] {
        dict set labels [ed::util::netkey $net] clock
    }
    foreach net [dict get $structure inputs] {
        dict set labels [ed::util::netkey $net] input_stage
    }
    dict set labels [ed::util::netkey [dict get $cell storage master]] master_storage
    if {[dict exists $cell storage slave]} {
        dict set labels [ed::util::netkey [dict get $cell storage slave]] slave_storage
    }

    set result {}
    foreach net [dict get $cell nets] {
        set key [ed::util::netkey $net]
        set role internal
        if {[dict exists $labels $key]} {
            set role [dict get $labels $key]
        }
        lappend result [list $net $role]
    }
    return $result
}
