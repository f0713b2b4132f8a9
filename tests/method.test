# ----------------------------------------------------------------------------
# method.test  method hashes of files made outside CI
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A copy of the method files of the tree. Hashes are kept per root for the
# session, so every copy that is edited gets its own folder.
proc copytree {name} {
    set root [scratch method/$name]
    foreach path [lsort -unique [concat [ed::method::files $::testroot] [ed::method::files $::testroot nohit]]] {
        file mkdir [file join $root [file dirname $path]]
        file copy [file join $::testroot $path] [file join $root $path]
    }
    return $root
}

proc stamped {path hash} {
    write $path "/* edgestrike worst_q library */\n/* method hash $hash (deck templates, search, criterion, worst and writer code) */\nlibrary (x) {\n}\n"
}

set folder [scratch method/files]
set flow [list [info nameofexecutable] [file join $::testroot bin edgestrike] [file join $::testroot flows method.tcl]]

# ----------------------------------------------------------------------------
# Hash and file list
# ----------------------------------------------------------------------------

test method-hash-1 {the hash is 64 hex digits and stable} -body {
    set first [ed::method::hash]
    list [regexp {^[0-9a-f]{64}$} $first] [expr {$first eq [ed::method::hash]}]
} -result {1 1}

test method-files-1 {the list holds every deck template and the package files} -body {
    set files [ed::method::files]
    set missing {}
    foreach path [glob -directory [file join $::testroot decks] *.sp] {
        if {"decks/[file tail $path]" ni $files} {
            lappend missing $path
        }
    }
    foreach name {search contour history struck deck strike sweep guard worst liberty derate} {
        if {"lib/edgestrike/$name.tcl" ni $files} {
            lappend missing $name.tcl
        }
    }
    list $missing [expr {$files eq [lsort $files]}]
} -result {{} 1}

test method-line-1 {the line carries the hash} -body {
    ed::method::line
} -match regexp -result {^method hash [0-9a-f]{64} \(deck templates, search, criterion, worst and writer code\)$}

# ----------------------------------------------------------------------------
# Copies of the tree
# ----------------------------------------------------------------------------

test method-copy-1 {a copy of the method files has the hash of the tree} -body {
    expr {[ed::method::hash [copytree same]] eq [ed::method::hash]}
} -result 1

test method-copy-2 {one character added to a deck template changes the hash} -body {
    set root [copytree edited]
    set channel [open [file join $root decks ff_timing.sp] a]
    puts -nonewline $channel " "
    close $channel
    expr {[ed::method::hash $root] ne [ed::method::hash]}
} -result 1

test method-copy-3 {a file with the tree's hash is refused against the edited copy} -body {
    set root [file join $::testroot build tests method edited]
    set stale [stamped [file join $folder stale.lib] [ed::method::hash]]
    errorof {ed::method::check [list $stale] $root}
} -match glob -result "*[file join $folder stale.lib] records method hash [ed::method::hash], but the current method hash is *; rebuild it with make worst-q*"

test method-copy-4 {a file with the copy's own hash passes} -body {
    set root [file join $::testroot build tests method edited]
    set fresh [stamped [file join $folder fresh.lib] [ed::method::hash $root]]
    ed::method::check [list $fresh] $root
} -result 1

test method-copy-5 {a missing package file is refused by name} -body {
    set root [copytree missing]
    file delete [file join $root lib edgestrike guard.tcl]
    errorof {ed::method::hash $root}
} -match glob -result {method file lib/edgestrike/guard.tcl does not exist under *}

# ----------------------------------------------------------------------------
# Recorded hashes
# ----------------------------------------------------------------------------

test method-recorded-1 {a file with no hash line is refused} -body {
    set path [write [file join $folder none.txt] "worst_q report\n"]
    errorof {ed::method::recorded $path}
} -match glob -result {*none.txt records no method hash}

test method-recorded-2 {a file with two hash lines is refused} -body {
    set hash [ed::method::hash]
    set path [write [file join $folder twice.txt] "# method hash $hash (a)\n# method hash $hash (b)\n"]
    errorof {ed::method::recorded $path}
} -match glob -result {*twice.txt records 2 method hash lines, where one is expected}

test method-recorded-3 {a 63-digit hash is refused as garbled} -body {
    set path [write [file join $folder short.txt] "# method hash [string range [ed::method::hash] 1 end] (a)\n"]
    errorof {ed::method::recorded $path}
} -match glob -result {*short.txt records a garbled method hash*}

test method-recorded-4 {a Tcl comment line is read} -body {
    set path [write [file join $folder derate.tcl] "# [ed::method::line]\nset factor 1.0\n"]
    expr {[ed::method::recorded $path] eq [ed::method::hash]}
} -result 1

test method-check-1 {an empty list is refused} -body {
    errorof {ed::method::check {}}
} -result {method check: no file given}

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

test method-flow-1 {a wrong hash exits non-zero and names the file} -body {
    set path [stamped [file join $folder wrong.lib] [string repeat 0 64]]
    set status [catch {exec {*}$flow $path 2>@1} message]
    list $status [string match "*$path records method hash [string repeat 0 64]*" $message]
} -result {1 1}

test method-flow-2 {a matching file prints the line} -body {
    set path [stamped [file join $folder right.lib] [ed::method::hash]]
    exec {*}$flow $path
} -result "method hashes worst [ed::method::hash] match 1 committed files"

# ----------------------------------------------------------------------------
# No-hit tables
# ----------------------------------------------------------------------------

test method-nohit-1 {the no-hit method holds the refinement and the flow, and has a hash of its own} -body {
    set files [ed::method::files {} nohit]
    list [expr {"lib/edgestrike/refine.tcl" in $files}] [expr {"flows/nohit.tcl" in $files}] \
        [expr {"lib/edgestrike/worst.tcl" in $files}] [expr {[ed::method::hash {} nohit] ne [ed::method::hash]}]
} -result {1 1 0 1}

test method-nohit-2 {an edit of the refinement changes the no-hit hash and leaves the worst_q hash} -body {
    set root [copytree refine]
    set channel [open [file join $root lib edgestrike refine.tcl] a]
    puts -nonewline $channel " "
    close $channel
    list [expr {[ed::method::hash $root nohit] ne [ed::method::hash {} nohit]}] \
        [expr {[ed::method::hash $root] eq [ed::method::hash]}]
} -result {1 1}

test method-nohit-3 {a no-hit library stamped with the worst_q hash is refused and names make nohit} -body {
    set path [stamped [file join $folder edgestrike_tt_025C_1v80_nohit_rcx.lib] [ed::method::hash]]
    errorof {ed::method::check [list $path]}
} -match glob -result "*edgestrike_tt_025C_1v80_nohit_rcx.lib records method hash [ed::method::hash], but the current method hash is [ed::method::hash {} nohit]; rebuild it with make nohit*"

test method-nohit-4 {a no-hit library with its own hash passes, beside a worst_q file} -body {
    set nohit [stamped [file join $folder edgestrike_tt_025C_1v80_nohit.lib] [ed::method::hash {} nohit]]
    set worst [stamped [file join $folder worst.lib] [ed::method::hash]]
    list [ed::method::check [list $nohit $worst]] [exec {*}$flow $nohit $worst]
} -result [list 2 "method hashes nohit [ed::method::hash {} nohit], worst [ed::method::hash] match 2 committed files"]

test method-nohit-5 {an unknown method is refused} -body {
    errorof {ed::method::files {} nohits}
} -result {unknown method 'nohits'; accepted: worst, nohit}

cleanupTests
