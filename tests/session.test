# ----------------------------------------------------------------------------
# session.test  commands typed in a plain tclsh and at bin/edgestrike
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

# A fresh process started in the root of the clone, without PDK_ROOT or
# TCLLIBPATH, reading COMMANDS on its standard input
proc typed {program commands} {
    set environment [list [ed::util::program env] -u PDK_ROOT -u TCLLIBPATH]
    set here [pwd]
    cd $::testroot
    set status [catch {exec {*}$environment {*}$program << $commands 2>@1} output]
    cd $here
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

set listing {
ed::kit sky130A -lib combined -corner tt -temp 25 -vdd auto
ed::cell dfxtp_1 -node auto
puts "roles [lsort -unique [lmap entry [ed::nodes dfxtp_1] {lindex $entry 1}]]"
puts "root $env(PDK_ROOT)"
}

test session-1 {a plain tclsh takes the package from lib and the kit from the default PDK_ROOT} -body {
    lassign [typed [info nameofexecutable] "lappend auto_path lib\npackage require edgestrike\n$listing"] status output
    list $status [regexp -line {^roles .*master_storage} $output] [regexp -line {^root /opt/pdk$} $output]
} -result {0 1 1}

test session-2 {bin/edgestrike without a script reads the same commands} -body {
    lassign [typed [file join $::testroot bin edgestrike] $listing] status output
    list $status [regexp -line {^roles .*master_storage} $output] [regexp -line {^root /opt/pdk$} $output]
} -result {0 1 1}

test session-3 {bin/edgestrike prints each result and goes on after an error, ending with status 1} -body {
    lassign [typed [file join $::testroot bin edgestrike] "ed::nodes dfxtp_1\nexpr {6 * 7}\n"] status output
    list $status [split $output \n]
} -result {1 {{no cells loaded; run ed::cell first} 42}}

test session-4 {a command spread over lines runs once it is complete} -body {
    lassign [typed [file join $::testroot bin edgestrike] "set total \[expr {\n  2 + 3\n}\]\n"] status output
    list $status $output
} -result {0 5}

test session-5 {without PDK_ROOT the package sets the Makefile's default for the programs it starts} -body {
    lassign [typed [info nameofexecutable] "lappend auto_path lib\npackage require edgestrike\nputs \[exec sh -c {echo \$PDK_ROOT}\]\n"] status output
    list $status $output
} -result {0 /opt/pdk}

cleanupTests
