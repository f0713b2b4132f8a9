# ----------------------------------------------------------------------------
# method.tcl  method hash of worst_q and full SETU files
# ----------------------------------------------------------------------------
package require sha256

namespace eval ed::method {
    # Package files that make up the method, beside every decks/*.sp
    variable packageFiles {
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
    variable hashes [dict create]
}

# ----------------------------------------------------------------------------
# Method files
# ----------------------------------------------------------------------------
proc ed::method::files {{root ""}} {
    variable packageFiles
    if {$root eq ""} {
        set root $::ed::root
    }

    set decks [lmap path [glob -nocomplain -types f -directory [file join $root decks] *.sp] {
        string cat decks/ [file tail $path]
    }]
    if {![llength $decks]} {
        ed::util::fail "method files: no deck template decks/*.sp under $root"
    }

    foreach name $packageFiles {
        if {![file isfile [file join $root $name]]} {
            ed::util::fail "method file $name does not exist under $root"
        }
    }
    return [lsort [concat $decks $packageFiles]]
}

# ----------------------------------------------------------------------------
# Hash
# ----------------------------------------------------------------------------
# The hash is kept for the session, so a method file edited after the first
# call is not seen until the next session.
proc ed::method::hash {{root ""}} {
    variable hashes
    if {$root eq ""} {
        set root $::ed::root
    }
    set key [file normalize $root]
    if {[dict exists $hashes $key]} {
        return [dict get $hashes $key]
    }

    # Each file as path, byte length and bytes
    set token [sha2::SHA256Init]
    foreach name [files $root] {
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

proc ed::method::line {{root ""}} {
    return "method hash [hash $root] (deck templates, search, criterion, worst and writer code)"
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
# The full SETU report comes from make setu-full, every other file from
# make worst-q
proc ed::method::target {path} {
    expr {[string match setu_full_* [file tail $path]] ? "make setu-full" : "make worst-q"}
}

proc ed::method::check {paths {root ""}} {
    if {![llength $paths]} {
        ed::util::fail "method check: no file given"
    }
    set current [hash $root]

    set problems {}
    foreach path $paths {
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
