# ----------------------------------------------------------------------------
# netlist.tcl  subcircuit reader for kit and extracted netlists
# ----------------------------------------------------------------------------
namespace eval ed::netlist {}

# ============================================================================
# Subcircuit reader
# ============================================================================

proc ed::netlist::read {path subckt} {
    if {![file isfile $path] || ![file readable $path]} {
        ed::util::fail "netlist file $path cannot be read"
    }
    set lines [split [ed::util::readfile $path] \n]

    # Subcircuit bounds
    set first -1
    set last -1
    set index 0
    foreach line $lines {
        if {$first < 0} {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && [string equal -nocase $name $subckt]} {
                set first $index
            }
        } elseif {[regexp -nocase {^\s*\.ends\M} $line]} {
            set last $index
            break
        } elseif {[regexp -nocase {^\s*\.subckt\M} $line]} {
            ed::util::fail "$path:[expr {$first + 1}]: subckt $subckt has no .ends before the next .subckt at line [expr {$index + 1}]"
        }
        incr index
    }
    if {$first < 0} {
        ed::util::fail "subckt $subckt is not in $path"
    }
    if {$last < 0} {
        ed::util::fail "$path:[expr {$first + 1}]: subckt $subckt has no .ends"
    }
    set block [lrange $lines $first $last]

    # Logical lines
    # Each entry is {line number, text without comments, original lines}.
    set logical {}
    set number $first
    foreach line $block {
        incr number
        set text [string trim [regsub {(^|\s)\$.*$} $line {}]]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }
        if {[string index $text 0] eq "+"} {
            lassign [lindex $logical end] start previous original
            lset logical end [list $start "$previous [string range $text 1 end]" "$original\n$line"]
            continue
        }
        lappend logical [list $number $text $line]
    }

    # Ports
    lassign [lindex $logical 0] start header
    set ports {}
    foreach word [lrange [words $header] 2 end] {
        if {[string match -nocase params:* $word] || [string first = $word] >= 0} {
            break
        }
        lappend ports $word
    }

    # Elements
    set devices {}
    set caps {}
    foreach entry [lrange $logical 1 end-1] {
        lassign $entry number text original
        set kind [string tolower [string index $text 0]]
        switch -- $kind {
            x - m {
                lappend devices [device $path $number $text $original]
            }
            c {
                lappend caps [capacitor $path $number $text]
            }
            . {
                # directives inside the subcircuit stay in its text only
            }
            default {
                set name [lindex [words $text] 0]
                ed::util::fail "$path:$number: element $name is not supported in a cell subcircuit; accepted element types: X, M, C"
            }
        }
    }
    if {![llength $devices]} {
        ed::util::fail "$path:$start: subckt $subckt has no devices"
    }

    # Internal nets
    set portkeys [lmap port $ports {string tolower $port}]
    set seen [dict create]
    set nets {}
    foreach device $devices {
        foreach terminal {drain gate source bulk} {
            set net [dict get $device $terminal]
            set key [string tolower $net]
            if {$key ni $portkeys && $key ne "0" && ![dict exists $seen $key]} {
                dict set seen $key 1
                lappend nets $net
            }
        }
    }
    foreach cap $caps {
        foreach net [lrange $cap 1 2] {
            set key [string tolower $net]
            if {$key ni $portkeys && $key ne "0" && ![dict exists $seen $key]} {
                dict set seen $key 1
                lappend nets $net
            }
        }
    }

    dict create \
        name    [lindex [words $header] 1] \
        ports   $ports \
        devices $devices \
        nets    $nets \
        caps    $caps \
        text    [join $block \n]
}

# Whitespace split with 'key = value' closed up to 'key=value'
proc ed::netlist::words {text} {
    regexp -all -inline {\S+} [regsub -all {\s*=\s*} $text =]
}

# ============================================================================
# Element lines
# ============================================================================

proc ed::netlist::device {path number text original} {
    set words [words $text]
    set name [lindex $words 0]

    # Positional fields end at the first key=value
    set split [lsearch -glob $words *=*]
    if {$split < 0} {
        set split [llength $words]
    }
    set positional [lrange $words 1 [expr {$split - 1}]]
    if {[llength $positional] < 5} {
        ed::util::fail "$path:$number: device $name has too few fields; expected drain gate source bulk model"
    }
    if {[llength $positional] > 5} {
        ed::util::fail "$path:$number: device $name has [expr {[llength $positional] - 1}] terminals; expected 4 (drain gate source bulk)"
    }
    lassign $positional drain gate source bulk model

    # Parameters
    set params [dict create]
    foreach word [lrange $words $split end] {
        if {![regexp {^([^=]+)=(.+)$} $word -> key value]} {
            ed::util::fail "$path:$number: device $name has parameter '$word' without '=' or value"
        }
        dict set params [string tolower $key] $value
    }

    dict create \
        name   $name \
        drain  $drain \
        gate   $gate \
        source $source \
        bulk   $bulk \
        model  $model \
        family [string tolower [regsub -nocase {^sky130_fd_pr__} $model {}]] \
        params $params \
        line   $original
}

proc ed::netlist::capacitor {path number text} {
    set words [words $text]
    set name [lindex $words 0]
    if {[llength $words] < 4} {
        ed::util::fail "$path:$number: capacitor $name has too few fields; expected two nets and a value"
    }
    lassign $words name a b value
    if {[catch {ed::util::value $value capacitance} farads]} {
        ed::util::fail "$path:$number: capacitor $name has value '$value', not a number with an optional SPICE suffix"
    }
    return [list $name $a $b [expr {double([format %.12g $farads])}]]
}
