# ----------------------------------------------------------------------------
# messages.test  commands and targets named by error messages
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

# Quoted text of every fail and error call in the package and the flows, as
# {file line text}
proc messages {} {
    set found {}
    set files [concat [glob -directory [file join $::testroot lib edgestrike] *.tcl] \
        [glob -directory [file join $::testroot flows] *.tcl]]
    foreach path [lsort $files] {
        set number 0
        set continued 0
        foreach line [split [ed::util::readfile $path] \n] {
            incr number
            set wanted [expr {$continued || [regexp {(?:\yfail|\yerror|\yunbuilt)\s+"} $line]}]
            set continued [expr {$wanted && [string index [string trimright $line] end] eq "\\"}]
            if {!$wanted} {
                continue
            }
            foreach {- text} [regexp -all -inline {"((?:[^"\\]|\\.)*)"} $line] {
                lappend found [list [file tail $path] $number $text]
            }
        }
    }
    return $found
}

proc targets {} {
    set targets {}
    foreach line [split [ed::util::readfile [file join $::testroot Makefile]] \n] {
        if {[regexp {^([a-z][a-z-]*):} $line -> target]} {
            lappend targets $target
        }
    }
    return $targets
}

# ============================================================================
# Messages in the sources
# ============================================================================

test messages-1 {each "run X first" names a command that exists or a make target} -body {
    set bad {}
    set count 0
    foreach item [messages] {
        lassign $item file number text
        foreach {- named} [regexp -all -inline {\yrun\s+(.+?)\s+first\y} $text] {
            incr count
            set words [split $named]
            if {[lindex $words 0] eq "make"} {
                if {[lindex $words 1] ni [targets]} {
                    lappend bad "$file:$number make target [lindex $words 1]"
                }
                continue
            }
            foreach word $words {
                if {[string match ed::* $word] && [info commands ::$word] eq ""} {
                    lappend bad "$file:$number $word"
                }
            }
        }
    }
    list [expr {$count >= 8}] $bad
} -result {1 {}}

test messages-2 {every ed:: name in a message is a command or a namespace} -body {
    set bad {}
    foreach item [messages] {
        lassign $item file number text
        foreach name [regexp -all -inline {\yed::[A-Za-z_][A-Za-z_0-9:]*} $text] {
            set name [string trimright $name :]
            if {[info commands ::$name] eq "" && ![namespace exists ::$name]} {
                lappend bad "$file:$number $name"
            }
        }
    }
    set bad
} -result {}

# ============================================================================
# Session state
# ============================================================================

test messages-3 {each missing session key names the command that makes it, and that command exists} -body {
    set saved $::ed::session
    set ::ed::session [dict create]
    set result {}
    foreach key [dict keys $ed::util::producers] {
        set message [errorof [list ed::util::state $key]]
        regexp {run (\S+) first} $message -> command
        lappend result [list $key $command [expr {[info commands ::$command] ne ""}]]
    }
    set ::ed::session $saved
    set result
} -result {{kit ed::kit 1} {cells ed::cell 1} {strike ed::strike 1} {results ed::contour 1} {setu ed::sweep 1} {worst ed::worst::sweep 1} {sweep ed::sweep_device 1} {fits ed::fit 1} {cnode ed::node_capacitance 1} {trip ed::predict::trip 1}}

test messages-4 {every key the package reads from the session has a producer} -body {
    set keys {}
    foreach path [glob -directory [file join $::testroot lib edgestrike] *.tcl] {
        foreach {- key} [regexp -all -inline {ed::util::state (\w+)} [ed::util::readfile $path]] {
            if {$key ni $keys && $key ne "key"} {
                lappend keys $key
            }
        }
    }
    lmap key [lsort $keys] {expr {[dict exists $ed::util::producers $key] ? [continue] : $key}}
} -result {}

test messages-5 {a key no command makes is refused with the known ones} -body {
    errorof {ed::util::state everything}
} -result {no everything in the session, and no command makes it; known: kit, cells, strike, results, setu, worst, sweep, fits, cnode, trip}

test messages-6 {the commands of the issue: ed::nodes before any cell and ed::write_liberty with no results} -body {
    set saved $::ed::session
    set ::ed::session [dict create]
    set nodes [errorof {ed::nodes dfxtp_1}]
    ed::kit sky130A
    ed::cell dfxtp_1 -node auto
    set liberty [errorof {ed::write_liberty [scratch messages]}]
    set ::ed::session $saved
    list $nodes $liberty
} -result {{no cells loaded; run ed::cell first} {no results loaded; run ed::contour first}}

# ============================================================================
# Parts not built yet
# ============================================================================

test messages-7 {a part not built yet names its row of signoff/pending, which must exist} -body {
    list [errorof {ed::util::unbuilt "the plain hit sweep" scope:hit:plain}] \
        [errorof {ed::util::unbuilt "the plain hit sweep" scope:cmd:nothing}] \
        [errorof {ed::util::unbuilt "ed::write_lut: no table" scope:cmd:contour_hit "run ed::sweep CELL first"}]
} -result {{the plain hit sweep is not built yet (signoff/pending, scope:hit:plain)} {the plain hit sweep is not built, and signoff/pending has no row scope:cmd:nothing for it} {ed::write_lut: no table is not built yet (signoff/pending, scope:cmd:contour_hit); run ed::sweep CELL first}}

test messages-8 {a program missing from PATH is named with what supplies it} -body {
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    set message [errorof {ed::util::require {gnuplot magic} flows/ci_sample.tcl}]
    set ::env(PATH) $saved
    list $message [errorof {ed::util::require {gnuplot} flows/ci_sample.tcl}]
} -result {{flows/ci_sample.tcl needs programs that are not on PATH: gnuplot (apt package gnuplot-nox); magic (Magic, as installed with the kit)} {}}

cleanupTests
