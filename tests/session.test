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

test session-6 {at the prompt the session commands print one line each, and the state stays readable} -body {
    lassign [typed [file join $::testroot bin edgestrike] "ed::kit sky130A -lib combined -corner tt -temp 25 -vdd auto
ed::cell dfxtp_1 -node auto
ed::strike -q {0 10f} -tskew {-20p 20p 10p} -diff n
ed::resize dfxtp_1 -scale {M1 1.32}
dict get \[ed::util::state cells\] dfxtp_1 node
"] status output
    set lines [split $output \n]
    list $status [llength $lines] [lmap line $lines {expr {[string length $line] < 200}}] [lindex $lines 1] [lindex $lines 2] \
        [string match "sky130_fd_sc_hd__dfxtp_1_M1x1p32 from sky130_fd_sc_hd__dfxtp_1, X5 x1.32, netlist *" [lindex $lines 3]] \
        [lindex $lines 4]
} -result {0 5 {1 1 1 1 1} {sky130_fd_sc_hd__dfxtp_1 plain, 24 devices, struck node a_466_413# (master_storage)} {freeman pulse, tau 90 ps, Q 0, 10 fC, t_skew -20 to 20 ps at 10 ps (5 points), n diffusion, guard 5 ps} 1 a_466_413#}

test session-7 {a summarised command inside a longer line, or a result that is no state, prints as it is} -body {
    list [ed::prompt::shown "set x \[ed::kit sky130A\]" {name sky130A}] \
        [expr {[ed::prompt::shown "ed::cell dfxtp_1" "not a dict \{"] eq "not a dict \{"}] \
        [ed::prompt::shown "ed::cell dfxtp_1" {name x}]
} -result {{name sky130A} 1 {name x}}

cleanupTests
