# ----------------------------------------------------------------------------
# cache.tcl  measure cache keyed by deck and file content
# ----------------------------------------------------------------------------
package require sha256

namespace eval ed::cache {
    variable dir ""
    variable hashes [dict create]
    variable included [dict create]
    variable checked 0
}

# Without tcllib-critcl every key is hashed in Tcl, which made a make lib
# answered wholly from the cache take 13.6 minutes, so the first key says so
proc ed::cache::accelerated {{implementations ""}} {
    variable checked
    if {$checked} {
        return
    }
    set checked 1
    if {$implementations eq ""} {
        set implementations [sha2::Implementations]
    }
    if {"critcl" in $implementations} {
        return
    }
    puts stderr "edgestrike: tcllib's C SHA-256 is missing (apt package tcllib-critcl), so the cache keys are hashed in Tcl, many times slower"
}

proc ed::cache::folder {} {
    variable dir
    if {$dir eq ""} {
        return [file join $::ed::root build cache]
    }
    return $dir
}

# Included files
# Follows .include and .lib lines from the deck text, then from each file.
proc ed::cache::includes {text {base .}} {
    set found {}
    set pending [list [list $text $base]]
    while {[llength $pending]} {
        set pending [lassign $pending item]
        lassign $item body folder
        foreach line [split $body \n] {
            if {![regexp -nocase {^\s*\.(include|inc|lib)\s+"?([^"\s]+)"?} $line -> kind path]} {
                continue
            }
            # A .lib line without a file names a section of the current library
            if {[string tolower $kind] eq "lib" && [llength $line] < 3} {
                continue
            }
            if {[file pathtype $path] eq "relative"} {
                set path [file join $folder $path]
            }
            set path [file normalize $path]
            if {![file exists $path]} {
                ed::util::fail "deck includes '$path', which does not exist"
            }
            if {$path in $found} {
                continue
            }
            lappend found $path
            lappend pending [list [ed::util::readfile $path] [file dirname $path]]
        }
    }
    return $found
}

# Content hashes
# Kit files are read once a session; project files are hashed afresh every
# call, because a resize or an extraction may rewrite them under one name.
proc ed::cache::filehash {path} {
    variable hashes
    set kit [expr {[string first [file normalize [ed::kit::pdkroot]]/ $path] == 0}]
    if {$kit && [dict exists $hashes $path]} {
        return [dict get $hashes $path]
    }
    # sha256 -filename reads through the event loop, which would resume other
    # tasks inside this one, so the file is read here and hashed as data
    set channel [open $path rb]
    set content [read $channel]
    close $channel
    set hash [sha2::sha256 -hex -- $content]
    if {$kit} {
        dict set hashes $path $hash
    }
    return $hash
}

# The include list of a deck text is found once a session
proc ed::cache::key {deck point} {
    variable included
    accelerated
    set deckHash [sha2::sha256 -hex $deck]
    if {![dict exists $included $deckHash]} {
        dict set included $deckHash [lsort [includes $deck]]
    }
    set parts [list $deckHash]
    foreach path [dict get $included $deckHash] {
        lappend parts [filehash $path]
    }
    lappend parts [sha2::sha256 -hex $point]
    return [sha2::sha256 -hex [join $parts \n]]
}

# Entries
# An entry holds only the printed measures, one "name value" line each; a
# measure that failed is stored as "name failed".
proc ed::cache::path {key} {
    return [file join [folder] [string range $key 0 1] $key.meas]
}

proc ed::cache::get {key} {
    set path [path $key]
    if {![file exists $path]} {
        return ""
    }
    set measures [dict create]
    foreach line [split [string trim [ed::util::readfile $path]] \n] {
        if {[llength $line] != 2} {
            ed::util::fail "garbled cache entry $path: '$line'"
        }
        lassign $line name value
        if {$value ne "failed" && ![string is double -strict $value]} {
            ed::util::fail "garbled cache entry $path: '$line'"
        }
        dict set measures $name $value
    }
    if {![dict size $measures]} {
        ed::util::fail "garbled cache entry $path: no measures"
    }
    return $measures
}

proc ed::cache::put {key measures} {
    set lines {}
    dict for {name value} $measures {
        lappend lines [list $name $value]
    }
    ed::util::writefile [path $key] [join $lines \n]\n
}
