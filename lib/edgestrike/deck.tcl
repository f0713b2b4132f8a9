# ----------------------------------------------------------------------------
# deck.tcl  deck templates filled from kit, cell and point
# ----------------------------------------------------------------------------
namespace eval ed::deck {}

# Template lookup
# A bare name is a template in decks/, anything else a path.
proc ed::deck::template {name} {
    if {[file pathtype $name] eq "relative" && [file extension $name] eq ""} {
        set path [file join $::ed::root decks $name.sp]
    } else {
        set path $name
    }
    if {![file exists $path]} {
        set known [lmap item [glob -nocomplain -directory [file join $::ed::root decks] *.sp] {file rootname [file tail $item]}]
        ed::util::fail "unknown deck template '$name'; accepted: [join [lsort $known] {, }]"
    }
    return $path
}

# Placeholder fill
# Every {{KEY}} must be given; a template left with a placeholder is an error.
proc ed::deck::fill {name values} {
    set text [ed::util::readfile [template $name]]
    set map {}
    dict for {key value} $values {
        lappend map "{{$key}}" $value
    }
    set text [string map $map $text]
    if {[regexp {\{\{([A-Z_0-9]+)\}\}} $text -> missing]} {
        ed::util::fail "deck template '$name' needs a value for {{$missing}}"
    }
    # ngspice takes the first line as the title, so a directive there is lost
    if {![regexp {^[^\n.+\s][^\n]*\n} $text]} {
        ed::util::fail "deck template '$name' must begin with a title line"
    }
    return $text
}

# Common values
# Model, netlist, supply and temperature lines shared by every template. A kit
# with a header file (signoff's, in its benches) includes it for the models.
proc ed::deck::common {kit cell} {
    lassign [dict get $kit models] models section
    set line ".lib $models $section"
    if {[dict exists $kit header_file]} {
        set line ".include [dict get $kit header_file]"
    }
    dict create \
        MODELS  $line \
        NETLIST ".include [dict get $cell subckt]" \
        SUBCKT  [dict get $cell name] \
        TEMP    [dict get $kit temp] \
        VDD     [dict get $kit vdd]
}
