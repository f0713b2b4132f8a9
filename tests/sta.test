# ----------------------------------------------------------------------------
# sta.test  OpenSTA link script on small case netlists
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set script [file join $::testroot sta link.tcl]
set cases  [file join $::testroot tests cases]

# Exit status and the script's own lines of one run
# The inputs travel in the environment because OpenSTA passes the script no
# arguments. Every EDGESTRIKE_ variable is cleared first, so a value left in
# the caller's shell cannot reach a run.
proc link {libraries netlist top} {
    set sta [auto_execok sta]
    if {$sta eq ""} {
        error "sta is not on PATH"
    }
    set saved [array get ::env EDGESTRIKE_*]
    array unset ::env EDGESTRIKE_*
    foreach {name value} [list LIBS [join $libraries] VERILOG $netlist TOP $top] {
        if {$value ne ""} {
            set ::env(EDGESTRIKE_$name) $value
        }
    }
    set status [catch {exec {*}$sta -no_init -no_splash -exit $::script 2>@1} output options]
    array unset ::env EDGESTRIKE_*
    array set ::env $saved

    set code 0
    if {$status} {
        set code -1
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set code [lindex $error 2]
        }
    }
    set lines [lsearch -all -inline -regexp [split $output \n] {^sta: }]
    return [list $code [join $lines \n]]
}

proc case {name} {
    file join $::cases $name
}

# ----------------------------------------------------------------------------
# Designs that link
# ----------------------------------------------------------------------------
test sta-1.1 {case cells through two netlist modules} -body {
    link [list [case sta_cells.lib]] [case sta_linked.v] sta_linked
} -result {0 {sta: linked sta_linked with 4 instances}}

test sta-1.2 {library given twice} -body {
    link [list [case sta_cells.lib] [case sta_cells.lib]] [case sta_linked.v] sta_linked
} -result {0 {sta: linked sta_linked with 4 instances}}

# ----------------------------------------------------------------------------
# Undefined cells
# ----------------------------------------------------------------------------
test sta-2.1 {kit flip-flop that no library read defines} -body {
    link [list [case sta_cells.lib]] [case sta_dfxtp.v] sta_dfxtp
} -result {1 {sta: cell sky130_fd_sc_hd__dfxtp_1 is defined by no library read (instances: u1 u2)}}

test sta-2.2 {two missing cells, one inside a submodule} -body {
    link [list [case sta_cells.lib]] [case sta_twomissing.v] sta_twomissing
} -result {1 {sta: cell sky130_fd_sc_hd__dfxtp_1 is defined by no library read (instances: u2/store u3)
sta: cell sky130_fd_sc_hd__inv_1 is defined by no library read (instances: u1)}}

# ----------------------------------------------------------------------------
# Bad libraries
# ----------------------------------------------------------------------------
test sta-3.1 {missing library after a good one} -body {
    set missing [file join [scratch sta] absent.lib]
    lassign [link [list [case sta_cells.lib] $missing] [case sta_linked.v] sta_linked] code message
    list $code [expr {$message eq "sta: library $missing does not exist"}]
} -result {1 1}

test sta-3.2 {library cut short} -body {
    link [list [case sta_garbled.lib]] [case sta_linked.v] sta_linked
} -result [list 1 "sta: library [case sta_garbled.lib] cannot be read: line 41, syntax error"]

test sta-3.3 {no library given} -body {
    link {} [case sta_linked.v] sta_linked
} -result {1 {sta: EDGESTRIKE_LIBS is not set}}

# ----------------------------------------------------------------------------
# Bad netlists
# ----------------------------------------------------------------------------
test sta-4.1 {netlist that does not parse} -body {
    link [list [case sta_cells.lib]] [case sta_garbled.v] sta_garbled
} -result [list 1 "sta: netlist [case sta_garbled.v] cannot be read: line 4, syntax error"]

test sta-4.2 {missing netlist} -body {
    set missing [file join [scratch sta] absent.v]
    lassign [link [list [case sta_cells.lib]] $missing sta_linked] code message
    list $code [expr {$message eq "sta: netlist $missing does not exist"}]
} -result {1 1}

test sta-4.3 {top module not in the netlist} -body {
    link [list [case sta_cells.lib]] [case sta_linked.v] nosuch
} -result {1 {sta: cannot link nosuch: nosuch is not a verilog module.}}

test sta-4.4 {no top module given} -body {
    link [list [case sta_cells.lib]] [case sta_linked.v] ""
} -result {1 {sta: EDGESTRIKE_TOP is not set}}

# ----------------------------------------------------------------------------
# Libraries of make lib
# ----------------------------------------------------------------------------
# A measurement library holds dfxtp_1, so the pair links. A written library
# links it only while dfxtp_1 is written, and stops the run naming the cell
# while the cell is left out.
set stopped "sta: cell sky130_fd_sc_hd__dfxtp_1 is defined by no library read (instances: u1 u2)"
set built [concat \
    [lsort [glob -nocomplain -directory [file join $::testroot out lib] *.lib]] \
    [lsort [glob -nocomplain -directory [file join $::testroot build measure lib] *.lib]]]

test sta-5.1 {make lib has written its libraries} -body {
    llength $built
} -match regexp -result {^[1-9][0-9]*$}

foreach library $built {
    set name [file tail [file dirname [file dirname $library]]]/[file rootname [file tail $library]]
    set holds [regexp -line {^\s*cell\s*\(\s*"?sky130_fd_sc_hd__dfxtp_1"?\s*\)} [ed::util::readfile $library]]
    set expected [expr {$holds ? {0 {sta: linked sta_kitcell with 2 instances}} : [list 1 $stopped]}]
    test sta-5-$name "$name: a dfxtp_1 pair [expr {$holds ? {links} : {stops, naming the cell}}]" -body {
        link [list $library] [case sta_kitcell.v] sta_kitcell
    } -result $expected
}

cleanupTests
