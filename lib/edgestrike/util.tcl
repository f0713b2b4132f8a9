# ----------------------------------------------------------------------------
# util.tcl  values, options and errors shared by every stage
# ----------------------------------------------------------------------------
namespace eval ed::util {}

# Errors
proc ed::util::fail {message {code EDGESTRIKE}} {
    return -code error -errorcode [list EDGESTRIKE $code] $message
}

# SPICE values
# A number with an optional SPICE scale suffix; the unit is implied by the caller.
proc ed::util::value {text {what value}} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set word [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $word -> number suffix]} {
        fail "bad $what '$text': expected a number with an optional SPICE suffix (f p n u m k meg)"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {double($number) * [dict get $scales $suffix]}]
}

# A Liberty unit such as 1ns or 10pW in SI, from a table of lower-case
# suffixes and their scales; empty when the text is not one of them
proc ed::util::unit {text scales} {
    set pattern "^\\s*(\[0-9.\]+)\\s*([join [dict keys $scales] |])\\s*\$"
    if {![regexp $pattern [string tolower $text] -> number suffix] || ![string is double -strict $number]} {
        return ""
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

proc ed::util::values {list {what value}} {
    set out {}
    foreach item $list {
        lappend out [value $item $what]
    }
    return $out
}

# Physical quantities
# Each kind has a range in SI and a written form of it. A value outside is
# refused with its SI reading, because a bare number such as 0.5 for a slew
# is read as seconds and would otherwise run as 0.5 s.
namespace eval ed::util {
    variable quantities {
        slew       {1e-12  10e-9  s 1ps     10ns   10p}
        tau        {1e-12  10e-9  s 1ps     10ns   90p}
        load       {1e-17  1e-12  F 0.01fF  1pF    1.7f}
        charge     {1e-17  1e-12  C 0.01fC  1pC    10f}
        tskew      {-10e-9 10e-9  s -10ns   10ns   50p}
        step       {1e-13  10e-9  s 0.1ps   10ns   10p}
        settle     {1e-12  20e-9  s 1ps     20ns   2n}
        margin     {0      10e-9  s 0       10ns   20p}
        resolution {1e-14  10e-9  s 0.01ps  10ns   0.5p}
    }
}

# A value of KIND with its SPICE suffix, checked against the kind's range.
# A charge may also be exactly zero, the row without a hit.
proc ed::util::quantity {text kind what} {
    variable quantities
    if {![dict exists $quantities $kind]} {
        fail "unknown quantity '$kind'; accepted: [join [dict keys $quantities] {, }]"
    }
    lassign [dict get $quantities $kind] low high unit lowText highText example
    set number [value $text $what]
    if {$kind eq "charge" && $number == 0} {
        return $number
    }
    if {$number < $low - 1e-9 * abs($low) || $number > $high + 1e-9 * abs($high)} {
        set range "[spaced $lowText] to [spaced $highText]"
        if {$kind eq "charge"} {
            append range ", or 0"
        }
        fail "$what '$text' is [format %g $number] $unit, outside the range $range;\
a bare number is SI ($unit), so write a suffix such as $example"
    }
    return $number
}

proc ed::util::quantities {list kind what} {
    return [lmap item $list {quantity $item $kind $what}]
}

# 10ns as 10 ns
proc ed::util::spaced {text} {
    regsub {^(-?[0-9.]+)([a-zA-Z]+)$} $text {\1 \2} text
    return $text
}

# Choices
proc ed::util::oneof {word accepted what} {
    if {$word ni $accepted} {
        fail "unknown $what '$word'; accepted: [join $accepted {, }]"
    }
    return $word
}

# Options
# Parse -name value pairs against a dict of defaults; unknown options are errors.
proc ed::util::options {arguments defaults {command command}} {
    set result $defaults
    if {[llength $arguments] % 2} {
        fail "$command: options come in pairs, got '[join $arguments { }]'"
    }
    foreach {name value} $arguments {
        set key [string range $name 1 end]
        if {[string index $name 0] ne "-" || ![dict exists $defaults $key]} {
            set known [lmap item [dict keys $defaults] {string cat - $item}]
            fail "$command: unknown option '$name'; accepted: [join $known {, }]"
        }
        dict set result $key $value
    }
    return $result
}

# Cell names
proc ed::util::fullname {name} {
    if {[string match sky130_fd_sc_hd__* $name]} {
        return $name
    }
    return sky130_fd_sc_hd__$name
}

proc ed::util::shortname {name} {
    regsub {^sky130_fd_sc_hd__} $name {} name
    return $name
}

# Net names compare without a trailing '#', which some extractions drop
proc ed::util::netkey {net} {
    return [string tolower [string trimright $net #]]
}

# Files
proc ed::util::readfile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write by rename so that an interrupted writer leaves no partial file
proc ed::util::writefile {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
    return $path
}

# Programs
# PATH is searched afresh on every call, because auto_execok keeps what it
# found and a test may change PATH.
proc ed::util::program {name} {
    if {![info exists ::env(PATH)]} {
        return ""
    }
    foreach folder [split $::env(PATH) :] {
        set candidate [file join [expr {$folder eq "" ? "." : $folder}] $name]
        if {[file isfile $candidate] && [file executable $candidate]} {
            return $candidate
        }
    }
    return ""
}

# Programs the flows call, with what supplies each
namespace eval ed::util {
    variable suppliers {
        ngspice {ngspice 45, built from source into /usr/local/bin (apt serves 44.2)}
        gnuplot {apt package gnuplot-nox}
        magic   {Magic, as installed with the kit}
        yosys   {Yosys, as installed}
        sta     {OpenSTA, as installed}
        signoff {the project's sign-off, as installed on the machine}
    }
}

# Stops before any simulation when a program is missing from PATH
proc ed::util::require {names what} {
    variable suppliers
    set missing {}
    foreach name $names {
        if {[program $name] eq ""} {
            set source [expr {[dict exists $suppliers $name] ? [dict get $suppliers $name] : "no known source"}]
            lappend missing "$name ($source)"
        }
    }
    if {[llength $missing]} {
        fail "$what needs programs that are not on PATH: [join $missing {; }]"
    }
}

# Parts of the specification not built yet
# The error names the row of signoff/pending that holds the part, and the
# row must exist there.
proc ed::util::unbuilt {what row {hint ""}} {
    set path [file join $::ed::root signoff pending]
    set listed 0
    if {[file readable $path]} {
        foreach line [split [readfile $path] \n] {
            if {[lindex [split [string trim $line]] 0] eq $row} {
                set listed 1
                break
            }
        }
    }
    if {!$listed} {
        fail "$what is not built, and signoff/pending has no row $row for it"
    }
    fail "$what is not built yet (signoff/pending, $row)[expr {$hint eq "" ? "" : "; $hint"}]" UNBUILT
}

# Session state
# Each key is made by one command, which a missing key names
namespace eval ed::util {
    variable producers {
        kit     ed::kit
        cells   ed::cell
        strike  ed::strike
        results ed::contour
        setu    ed::sweep
        worst   ed::worst::sweep
        sweep   ed::sweep_device
        fits    ed::fit
        cnode   ed::node_capacitance
        trip    ed::predict::trip
    }
}

proc ed::util::state {key} {
    variable ::ed::session
    variable producers
    if {![dict exists $session $key]} {
        if {![dict exists $producers $key]} {
            fail "no $key in the session, and no command makes it; known: [join [dict keys $producers] {, }]"
        }
        fail "no $key loaded; run [dict get $producers $key] first"
    }
    return [dict get $session $key]
}

proc ed::util::setstate {key value} {
    variable ::ed::session
    dict set session $key $value
    return $value
}
