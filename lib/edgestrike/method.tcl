# ----------------------------------------------------------------------------
# method.tcl  method hashes of the files made outside CI
# ----------------------------------------------------------------------------
package require sha256

namespace eval ed::method {
    # Files of each method beside every decks/*.sp: the worst_q and full
    # SETU files, and the no-hit measurement libraries
    variable packageFiles {
        worst {
            lib/edgestrike/search.tcl
            lib/edgestrike/contour.tcl
            lib/edgestrike/history.tcl
            lib/edgestrike/struck.tcl
            lib/edgestrike/deck.tcl
            lib/edgestrike/strike.tcl
            lib/edgestrike/sweep.tcl
            lib/edgestrike/guard.tcl
            lib/edgestrike/worst.tcl
            lib/edgestrike/liberty.tcl
            lib/edgestrike/derate.tcl
        }
        nohit {
            lib/edgestrike/search.tcl
            lib/edgestrike/contour.tcl
            lib/edgestrike/refine.tcl
            lib/edgestrike/interp.tcl
            lib/edgestrike/history.tcl
            lib/edgestrike/pulse.tcl
            lib/edgestrike/power.tcl
            lib/edgestrike/capacitance.tcl
            lib/edgestrike/deck.tcl
            lib/edgestrike/liberty.tcl
            flows/nohit.tcl
        }
    }
    variable what {
        worst "deck templates, search, criterion, worst and writer code"
        nohit "deck templates, search, criterion, refinement and writer code of the no-hit tables"
    }
    variable hashes [dict create]
}

# ----------------------------------------------------------------------------
# Method files
# ----------------------------------------------------------------------------
proc ed::method::files {{root ""} {method worst}} {
    variable packageFiles
    if {$root eq ""} {
        set root $::ed::root
    }
    if {![dict exists $packageFiles $method]} {
        ed::util::fail "unknown method '$method'; accepted: [join [dict keys $packageFiles] {, }]"
    }

    set decks [lmap path [glob -nocomplain -types f -directory [file join $root decks] *.sp] {
        string cat decks/ [file tail $path]
    }]
    if {![llength $decks]} {
        ed::util::fail "method files: no deck template decks/*.sp under $root"
    }

    foreach name [dict get $packageFiles $method] {
        if {![file isfile [file join $root $name]]} {
            ed::util::fail "method file $name does not exist under $root"
        }
    }
    return [lsort [concat $decks [dict get $packageFiles $method]]]
}

# ----------------------------------------------------------------------------
# Hash
# ----------------------------------------------------------------------------
# The hash is kept for the session, so a method file edited after the first
# call is not seen until the next session.
proc ed::method::hash {{root ""} {method worst}} {
    variable hashes
    if {$root eq ""} {
        set root $::ed::root
    }
    set key [list [file normalize $root] $method]
    if {[dict exists $hashes $key]} {
        return [dict get $hashes $key]
    }

    # Each file as path, byte length and bytes
    set token [sha2::SHA256Init]
    foreach name [files $root $method] {
        set channel [open [file join $root $name] rb]
        set content [read $channel]
        close $channel
        sha2::SHA256Update $token [encoding convertto utf-8 $name\n[string length $content]\n]
        sha2::SHA256Update $token $content
    }
    set hash [sha2::Hex [sha2::SHA256Final $token]]

    dict set hashes $key $hash
    return $hash
}

proc ed::method::line {{root ""} {method worst}} {
    variable what
    return "method hash [hash $root $method] ([dict get $what $method])"
}

# ----------------------------------------------------------------------------
# Recorded hashes
# ----------------------------------------------------------------------------
proc ed::method::recorded {path} {
    if {![file isfile $path]} {
        ed::util::fail "$path does not exist, so its method hash cannot be read"
    }

    # Every line that mentions a method hash is a candidate
    set found {}
    foreach line [split [ed::util::readfile $path] \n] {
        if {[regexp {method hash\s+\S} $line]} {
            lappend found $line
        }
    }
    if {![llength $found]} {
        ed::util::fail "$path records no method hash"
    }
    if {[llength $found] > 1} {
        ed::util::fail "$path records [llength $found] method hash lines, where one is expected"
    }

    set line [lindex $found 0]
    if {![regexp {method hash ([0-9a-f]{64}) } $line -> hash]} {
        ed::util::fail "$path records a garbled method hash, not 64 lower-case hex digits: '[string trim $line]'"
    }
    return $hash
}

# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------
# The no-hit measurement libraries come from make nohit, the full SETU
# report from make setu-full, and every other file from make worst-q
proc ed::method::method {path} {
    expr {[string match *_nohit*.lib [file tail $path]] ? "nohit" : "worst"}
}

proc ed::method::target {path} {
    set tail [file tail $path]
    if {[method $path] eq "nohit"} {
        return "make nohit"
    }
    expr {[string match setu_full_* $tail] ? "make setu-full" : "make worst-q"}
}

proc ed::method::check {paths {root ""}} {
    if {![llength $paths]} {
        ed::util::fail "method check: no file given"
    }

    set problems {}
    foreach path $paths {
        set current [hash $root [method $path]]
        if {[catch {recorded $path} hash]} {
            lappend problems "$hash; rebuild it with [target $path]"
        } elseif {$hash ne $current} {
            lappend problems "$path records method hash $hash, but the current method hash is $current; rebuild it with [target $path]"
        }
    }
    if {[llength $problems]} {
        ed::util::fail "method check refused [llength $problems] of [llength $paths] files:\n  [join $problems "\n  "]"
    }
    return [llength $paths]
}
