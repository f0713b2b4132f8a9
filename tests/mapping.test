# ----------------------------------------------------------------------------
# mapping.test  Yosys mapping of counter4 onto every written library
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set driver  [file join $::testroot yosys map.tcl]
set cases   [file join $::testroot tests cases]
set counter [file join $cases counter4.v]

# Exit status and the driver's own lines (or Yosys errors) of one run
proc mapping {args} {
    set yosys [auto_execok yosys]
    if {$yosys eq ""} {
        error "yosys is not on PATH"
    }
    set saved [array get ::env TMPDIR]
    set ::env(TMPDIR) /tmp
    set status [catch {exec {*}$yosys -Q -T -c $::driver -- {*}$args 2>@1} output options]
    unset ::env(TMPDIR)
    array set ::env $saved

    set code 0
    if {$status} {
        set code -1
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set code [lindex $error 2]
        }
    }
    set lines [lsearch -all -inline -regexp [split $output \n] {^mapping: |ERROR}]
    return [list $code [join $lines \n]]
}

proc case {name} {
    file join $::cases $name
}

# ----------------------------------------------------------------------------
# Written and measurement libraries
# ----------------------------------------------------------------------------
# A written library may hold no cell while its cells are left out, so the
# unfiltered measurement libraries under build/ are mapped as well.
set written  [lsort [glob -nocomplain -directory [file join $::testroot out lib] *.lib]]
set measured [lsort [glob -nocomplain -directory [file join $::testroot build measure lib] *.lib]]

test mapping-1.1 {out/lib and build/measure/lib each hold a library} -body {
    if {![llength $written] || ![llength $measured]} {
        error "no library written; run make lib first"
    }
    list [llength $written] [llength $measured]
} -match regexp -result {^[1-9][0-9]* [1-9][0-9]*$}

foreach library [concat $written $measured] {
    set name [file tail [file dirname [file dirname $library]]]/[file rootname [file tail $library]]
    set text [ed::util::readfile $library]
    if {[regexp -line {^\s*cell\s*\(} $text]} {
        test mapping-lib-$name "$name maps counter4 with four flip-flops" -body {
            lassign [mapping $library $counter -flops 4] code message
            list $code [regexp {maps with \S+ x4, no storage cell unmapped$} $message] $message
        } -match glob -result {0 1 *}
    } else {
        test mapping-lib-$name "$name holds no cell and names each cell left out" -body {
            regexp -line {^/\* Left out: sky130_fd_sc_hd__\w+, .+ \*/$} $text
        } -result 1
    }
}

# ----------------------------------------------------------------------------
# Smallest library
# ----------------------------------------------------------------------------
test mapping-2.1 {enable and synchronous reset fold into a plain D flip-flop} -body {
    mapping [case mapping_flop.lib] $counter
} -result [list 0 "mapping: [case mapping_flop.lib]: counter4 maps with flop x4, no storage cell unmapped"]

test mapping-2.2 {expected count equal to the flip-flops used} -body {
    lindex [mapping [case mapping_flop.lib] $counter -flops 4] 0
} -result 0

test mapping-2.3 {expected count one above the flip-flops used} -body {
    mapping [case mapping_flop.lib] $counter -flops 5
} -result [list 1 "mapping: [case mapping_flop.lib]: library storage cells used 4 times, expected 5 (flop x4)"]

test mapping-2.4 {expected count one below the flip-flops used} -body {
    mapping [case mapping_flop.lib] $counter -flops 3
} -result [list 1 "mapping: [case mapping_flop.lib]: library storage cells used 4 times, expected 3 (flop x4)"]

test mapping-2.5 {top module named explicitly} -body {
    lindex [mapping [case mapping_flop.lib] $counter -top counter4 -flops 4] 0
} -result 0

# ----------------------------------------------------------------------------
# Bad libraries
# ----------------------------------------------------------------------------
test mapping-3.1 {library with no flip-flop cell} -body {
    mapping [case mapping_noflop.lib] $counter
} -result [list 1 "mapping: [case mapping_noflop.lib]: no flip-flop cell that dfflibmap can use, so \$_SDFFE_PP0P_ x4 would be left unmapped"]

test mapping-3.2 {library cut short} -body {
    mapping [case mapping_garbled.lib] $counter
} -result [list 1 "mapping: [case mapping_garbled.lib]: Yosys cannot read the library: ERROR: Syntax error in liberty file on line 18."]

test mapping-3.3 {missing library} -body {
    set missing [file join [scratch mapping] absent.lib]
    lassign [mapping $missing $counter] code message
    list $code [expr {$message eq "mapping: library $missing does not exist"}]
} -result {1 1}

test mapping-3.4 {empty library} -body {
    set empty [file join [scratch mapping] empty.lib]
    ed::util::writefile $empty ""
    lassign [mapping $empty $counter] code message
    list $code [expr {$message eq "mapping: $empty: Yosys cannot read the library: ERROR: No entries found in liberty file `$empty'."}]
} -result {1 1}

test mapping-3.5 {warning from ABC on the library fails the run} -body {
    mapping [case mapping_warning.lib] $counter
} -result [list 1 "mapping: [case mapping_warning.lib]: Yosys warns while mapping logic: ABC: Warning: Templates are not defined."]

# ----------------------------------------------------------------------------
# Bad designs and arguments
# ----------------------------------------------------------------------------
test mapping-4.1 {flip-flop that dfflibmap does not take stays unmapped} -body {
    mapping [case mapping_flop.lib] [case mapping_asyncload.v]
} -result [list 1 "mapping: [case mapping_flop.lib]: \$_ALDFF_PP_ x4 left unmapped after dfflibmap"]

test mapping-4.2 {design that does not parse fails in Yosys} -body {
    lassign [mapping [case mapping_flop.lib] [case mapping_broken.v]] code message
    list $code [string match "*mapping_broken.v:*ERROR: syntax error*" $message]
} -result {1 1}

test mapping-4.3 {missing design} -body {
    set missing [file join [scratch mapping] absent.v]
    mapping [case mapping_flop.lib] $missing
} -result [list 1 "mapping: [case mapping_flop.lib]: design [file join $::testroot build tests mapping absent.v] does not exist"]

test mapping-4.4 {no arguments} -body {
    mapping
} -result {1 {mapping: usage: yosys -c yosys/map.tcl -- LIBRARY DESIGN ?-top MODULE? ?-flops COUNT|auto?}}

test mapping-4.5 {unknown option} -body {
    mapping [case mapping_flop.lib] $counter -cells 4
} -result {1 {mapping: unknown option '-cells'; accepted: -top, -flops}}

test mapping-4.6 {option without a value} -body {
    mapping [case mapping_flop.lib] $counter -flops
} -result {1 {mapping: option '-flops' has no value}}

test mapping-4.7 {flip-flop count that is not a positive number} -body {
    list [mapping [case mapping_flop.lib] $counter -flops four] \
        [mapping [case mapping_flop.lib] $counter -flops 0]
} -result {{1 {mapping: bad -flops 'four': expected a positive count or auto}} {1 {mapping: bad -flops '0': expected a positive count or auto}}}

test mapping-4.8 {wrong top module} -body {
    lassign [mapping [case mapping_flop.lib] $counter -top nosuch] code message
    list $code [string match "*ERROR*nosuch*" $message]
} -result {1 1}

cleanupTests
