# ----------------------------------------------------------------------------
# cache.test  content keys and measure entries
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A deck that reaches c.sp through .include and a .lib section
proc chain {folder} {
    write [file join $folder a.sp] ".lib [file join $folder b.lib] typical\n"
    write [file join $folder b.lib] ".lib typical\n.include c.sp\n.endl typical\n"
    write [file join $folder c.sp] "* models\n.model nx nmos level=1\n"
    return "title\n.include [file join $folder a.sp]\n.end\n"
}

set folder [scratch cache]
set ed::cache::dir [file join $folder store]

# ----------------------------------------------------------------------------
# Included files
# ----------------------------------------------------------------------------

test cache-includes-1 {.include and .lib are followed to the last file} -body {
    set deck [chain $folder]
    lmap path [ed::cache::includes $deck] {file tail $path}
} -result {a.sp b.lib c.sp}

test cache-includes-2 {a missing include is an error naming it} -body {
    errorof {ed::cache::includes "title\n.include [file join $folder none.sp]\n"}
} -match glob -result {deck includes '*none.sp', which does not exist}

# ----------------------------------------------------------------------------
# Keys
# ----------------------------------------------------------------------------

test cache-key-1 {a byte-identical rewrite with a new time keeps the key} -body {
    set deck [chain $folder]
    set before [ed::cache::key $deck "tran 1p 1n"]
    after 1100
    write [file join $folder c.sp] "* models\n.model nx nmos level=1\n"
    expr {$before eq [ed::cache::key $deck "tran 1p 1n"]}
} -result 1

test cache-key-2 {equal size with other content changes the key} -body {
    set deck [chain $folder]
    set before [ed::cache::key $deck "tran 1p 1n"]
    write [file join $folder c.sp] "* models\n.model nx nmos level=2\n"
    expr {$before ne [ed::cache::key $deck "tran 1p 1n"]}
} -result 1

test cache-key-3 {another point or deck text changes the key} -body {
    set deck [chain $folder]
    set key [ed::cache::key $deck "tran 1p 1n"]
    list [expr {$key ne [ed::cache::key $deck "tran 1p 2n"]}] \
         [expr {$key ne [ed::cache::key "$deck* note\n" "tran 1p 1n"]}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Entries
# ----------------------------------------------------------------------------

test cache-entry-1 {measures round-trip, failed measures included} -body {
    ed::cache::put abc123 {delay 2.5e-10 slew failed}
    ed::cache::get abc123
} -result {delay 2.5e-10 slew failed}

test cache-entry-2 {no temporary file is left behind} -body {
    ed::cache::put abc124 {delay 1e-10}
    glob -nocomplain -directory [file dirname [ed::cache::path abc124]] *.tmp
} -result {}

test cache-entry-3 {a missing entry is empty} -body {
    ed::cache::get ffff00
} -result {}

test cache-entry-4 {a garbled entry is an error} -body {
    file mkdir [file dirname [ed::cache::path abc125]]
    write [ed::cache::path abc125] "delay 2.5e-10 extra\n"
    errorof {ed::cache::get abc125}
} -match glob -result {garbled cache entry *abc125.meas: 'delay 2.5e-10 extra'}

test cache-entry-5 {a non-numeric value is an error} -body {
    write [ed::cache::path abc125] "delay soon\n"
    errorof {ed::cache::get abc125}
} -match glob -result {garbled cache entry *: 'delay soon'}

test cache-entry-6 {an empty entry is an error} -body {
    write [ed::cache::path abc125] "\n"
    errorof {ed::cache::get abc125}
} -match glob -result {garbled cache entry *: no measures}

test cache-speed-1 {a missing C SHA-256 is said once, naming its package} -body {
    set ed::cache::checked 0
    ed::cache::accelerated tcl
    ed::cache::accelerated tcl
    set ed::cache::checked 0
    ed::cache::accelerated {critcl tcl}
} -errorOutput "edgestrike: tcllib's C SHA-256 is missing (apt package tcllib-critcl), so the cache keys are hashed in Tcl, many times slower
" -result {}

cleanupTests
