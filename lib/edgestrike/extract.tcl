# ----------------------------------------------------------------------------
# extract.tcl  Magic extraction of kit layouts and its checks
# ----------------------------------------------------------------------------
namespace eval ed::extract {
    variable script [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] magic extract.tcl]

    # Magic's own words for a layout it could not read
    variable complaints {
        {First line in file must be*}
        {*contained format error*}
        {Creating new cell*}
        {*There is nothing here to extract*}
        {Unknown layer*}
    }
}

# ============================================================================
# Extraction run
# ============================================================================

# Magic works in OUT/CELL/, and the checked netlist replaces OUT/CELL.spice
# only once every check has passed.
proc ed::extract::run {cell {out {}} {layout {}}} {
    variable script
    set kit [ed::util::state kit]
    set full [ed::util::fullname $cell]
    if {$out eq ""} {
        set out [file join $::ed::root build extract]
    }
    set out [file normalize $out]

    # Inputs
    set root [dict get $kit root]
    if {$layout eq ""} {
        set layout [file join $root libs.ref $::ed::kit::library mag $full.mag]
    }
    set layout [file normalize $layout]
    if {![file isfile $layout]} {
        ed::util::fail "layout $layout of $full does not exist"
    }
    set rcfile [file join $root libs.tech magic [dict get $kit name].magicrc]
    if {![file isfile $rcfile]} {
        ed::util::fail "Magic start-up file $rcfile of kit [dict get $kit name] does not exist"
    }
    if {![file isfile $script]} {
        ed::util::fail "Magic script $script does not exist"
    }
    set magic [ed::util::program magic]
    if {$magic eq ""} {
        ed::util::fail "magic is not on PATH; it is needed to extract $full"
    }

    # Magic run
    set work [file join $out $full]
    file delete -force $work
    file mkdir $work
    set log [file join $work $full.log]
    set status [withenv [list EDGESTRIKE_CELL $full EDGESTRIKE_OUT $work EDGESTRIKE_LAYOUT $layout] {
        catch {exec $magic -dnull -noconsole -rcfile $rcfile $script < /dev/null >& $log}
    }]

    # Checks
    complaints $log $layout
    if {$status} {
        set lines [lsearch -all -inline -glob [split [ed::util::readfile $log] \n] {edgestrike: *}]
        set reason [expr {[llength $lines] ? [string range [lindex $lines end] 12 end] : "no reason given"}]
        ed::util::fail "Magic failed to extract $full: $reason (log $log)"
    }
    set raw [file join $work $full.spice]
    check $raw $full [dict get $kit spice] $layout

    set path [file join $out $full.spice]
    ed::util::writefile $path [canonical [ed::util::readfile $raw]]
    return $path
}

proc ed::extract::withenv {settings body} {
    set saved [dict create]
    dict for {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    catch {uplevel 1 $body} result options
    dict for {name value} $settings {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }
    return -options $options $result
}

# Magic prints coupling capacitors in a different order on every run. They
# are sorted and renumbered so that a re-extraction gives identical text and
# the cache keys of the decks that include it stay the same.
proc ed::extract::canonical {text} {
    set lines [split $text \n]
    set places {}
    set caps {}
    set index 0
    foreach line $lines {
        if {[regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+(.*)$} $line -> first second rest]} {
            lappend places $index
            lappend caps [list {*}[lsort -dictionary [list $first $second]] [string trim $rest]]
        }
        incr index
    }
    set number 0
    foreach place $places cap [lsort -dictionary $caps] {
        lset lines $place "C$number [join $cap { }]"
        incr number
    }
    return [join $lines \n]
}

# ============================================================================
# Checks
# ============================================================================

proc ed::extract::complaints {log layout} {
    variable complaints
    if {![file isfile $log] || ![file readable $log]} {
        ed::util::fail "Magic log $log cannot be read"
    }
    foreach line [split [ed::util::readfile $log] \n] {
        foreach pattern $complaints {
            if {[string match $pattern [string trim $line]]} {
                ed::util::fail "Magic cannot read layout $layout: [string trim $line] (log $log)"
            }
        }
    }
}

# Returns the extracted subcircuit once it has devices and the ports of the
# kit netlist's subcircuit, in the same order.
proc ed::extract::check {netlist cell kitspice {layout {}}} {
    set full [ed::util::fullname $cell]
    set source [expr {$layout eq "" ? "" : " from layout $layout"}]
    if {![file isfile $netlist]} {
        ed::util::fail "Magic wrote no netlist for $full$source ($netlist is missing)"
    }
    set text [ed::util::readfile $netlist]
    if {[string trim $text] eq ""} {
        ed::util::fail "Magic wrote no netlist for $full$source ($netlist is empty)"
    }
    if {![regexp -line {^\s*[XxMm]\S*\s} $text]} {
        ed::util::fail "extraction of $full has no devices ($netlist)"
    }
    set extracted [ed::netlist::read $netlist $full]
    set kit [ed::netlist::read $kitspice $full]

    # Ports
    set ours [dict get $extracted ports]
    set theirs [dict get $kit ports]
    set ourkeys [lmap port $ours {ed::util::netkey $port}]
    set theirkeys [lmap port $theirs {ed::util::netkey $port}]
    set missing [lmap port $theirs {expr {[ed::util::netkey $port] in $ourkeys ? [continue] : $port}}]
    set extra [lmap port $ours {expr {[ed::util::netkey $port] in $theirkeys ? [continue] : $port}}]
    set faults {}
    if {[llength $missing]} {
        lappend faults "missing [join $missing { }]"
    }
    if {[llength $extra]} {
        lappend faults "extra [join $extra { }]"
    }
    if {[llength $faults]} {
        ed::util::fail "ports of $full in $netlist differ from the kit netlist: [join $faults {; }]"
    }
    if {$ourkeys ne $theirkeys} {
        ed::util::fail "ports of $full in $netlist are in the order [join $ours { }], the kit netlist has [join $theirs { }]"
    }
    return $extracted
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

# Netlist, models, cache and netlist folder of a bench. Under signoff the
# bench runs on signoff's own header and netlist in its folder; run by hand
# it takes the project's extraction in FOLDER, emptied first, or for KIND
# plain the kit's netlist, returned as empty. Either way the cache starts
# empty, so every point is simulated afresh.
proc ed::extract::bench {cell folder {kind extracted}} {
    ed::util::oneof $kind {plain extracted} "netlist kind"
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
        set kit [ed::util::state kit]
        dict set kit header_file $::env(SIGNOFF_HEADER)
        ed::util::setstate kit $kit
        set netlist $::env(SIGNOFF_NETLIST)
    } else {
        file delete -force $folder
        set netlist [expr {$kind eq "plain" ? "" : [ed::extract::run $cell]}]
    }
    set ::ed::cache::dir [file join $folder cache]
    set ::ed::cell::folder [file join $folder netlists]
    file delete -force $::ed::cache::dir
    file mkdir $::ed::cache::dir
    return $netlist
}
