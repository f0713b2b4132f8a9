# ----------------------------------------------------------------------------
# netlist.test  subcircuit reader on the kit netlist and on broken cases
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set kitspice [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set forms [file join $::testroot tests cases netlist_forms.spice]
set faults [file join $::testroot tests cases netlist_faults.spice]

# Line number of the first line of a case file that matches a pattern
proc lineof {path pattern} {
    set number 0
    foreach line [split [ed::util::readfile $path] \n] {
        incr number
        if {[regexp $pattern $line]} {
            return $number
        }
    }
    error "no line of $path matches $pattern"
}

proc device {netlist name} {
    foreach device [dict get $netlist devices] {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    error "no device $name"
}

# ============================================================================
# Kit netlist
# ============================================================================

test netlist-1.1 {dfxtp_1 ports, device count and internal nets} -body {
    set netlist [ed::netlist::read $kitspice sky130_fd_sc_hd__dfxtp_1]
    list [dict get $netlist name] [dict get $netlist ports] [llength [dict get $netlist devices]] \
        [lsort [dict get $netlist nets]] [dict get $netlist caps]
} -result {sky130_fd_sc_hd__dfxtp_1 {CLK D VGND VNB VPB VPWR Q} 24 {a_1017_47# a_1059_315# a_193_47# a_27_47# a_381_47# a_466_413# a_561_413# a_592_47# a_634_159# a_891_413# a_975_413#} {}}

test netlist-1.2 {device dict of the D-input nfet} -body {
    set netlist [ed::netlist::read $kitspice sky130_fd_sc_hd__dfxtp_1]
    set device [device $netlist X21]
    lmap key {drain gate source bulk model family params line} {dict get $device $key}
} -result {VGND D a_381_47# VNB sky130_fd_pr__nfet_01v8 nfet_01v8 {w 420000u l 150000u} {X21 VGND D a_381_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u}}

test netlist-1.3 {family drops the kit prefix} -body {
    set netlist [ed::netlist::read $kitspice sky130_fd_sc_hd__dfxtp_1]
    lsort -unique [lmap device [dict get $netlist devices] {dict get $device family}]
} -result {nfet_01v8 pfet_01v8_hvt special_nfet_01v8}

test netlist-1.4 {text runs verbatim from .subckt to .ends} -body {
    set netlist [ed::netlist::read $kitspice sky130_fd_sc_hd__dfxtp_1]
    set lines [split [dict get $netlist text] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines end]
} -result {26 {.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q} .ends}

test netlist-1.5 {subcircuit names compare without case} -body {
    dict get [ed::netlist::read $kitspice SKY130_FD_SC_HD__DFXTP_1] name
} -result sky130_fd_sc_hd__dfxtp_1

# ============================================================================
# Accepted forms
# ============================================================================

test netlist-2.1 {ports continue on a '+' line and lose a '$' comment} -body {
    dict get [ed::netlist::read $forms forms] ports
} -result {A B VGND VPWR Y}

test netlist-2.2 {X and M devices, spaced '=' and continued parameters} -body {
    set netlist [ed::netlist::read $forms forms]
    lmap device [dict get $netlist devices] {
        list [dict get $device name] [dict get $device model] [dict get $device params]
    }
} -result {{X1 sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15}} {X2 sky130_fd_pr__pfet_01v8_hvt {w 0.84 l 0.15}} {M3 sky130_fd_pr__special_nfet_01v8 {w 0.36 l 0.15}}}

test netlist-2.3 {a continued device keeps its original lines} -body {
    set netlist [ed::netlist::read $forms forms]
    llength [split [dict get [device $netlist X2] line] \n]
} -result 3

test netlist-2.4 {capacitors in farads and their nets among the internal nets} -body {
    set netlist [ed::netlist::read $forms forms]
    list [dict get $netlist caps] [dict get $netlist nets]
} -result {{{C1 n1 VGND 1.5e-15} {C2 Y n2 2e-16}} {n1 n2}}

test netlist-2.5 {text keeps comments and directives} -body {
    set text [dict get [ed::netlist::read $forms forms] text]
    list [string match {.SUBCKT Forms*} $text] [string match {*comment inside*} $text] \
        [string match {*.param unused=1*} $text] [string match {*.Ends Forms} $text]
} -result {1 1 1 1}

test netlist-2.6 {the subcircuit before the one asked for is not read} -body {
    lmap device [dict get [ed::netlist::read $forms other] devices] {dict get $device name}
} -result X0

# ============================================================================
# Errors
# ============================================================================

test netlist-3.1 {subcircuit missing from the file} -body {
    errorof {ed::netlist::read $forms sky130_fd_sc_hd__dfxtp_1}
} -match glob -result {subckt sky130_fd_sc_hd__dfxtp_1 is not in */netlist_forms.spice}

test netlist-3.2 {unterminated at the end of the file} -body {
    set message [errorof {ed::netlist::read $faults open_end}]
    list [string match "*netlist_faults.spice:[lineof $faults {^.subckt open_end}]: *" $message] \
        [string match {*subckt open_end has no .ends} $message]
} -result {1 1}

test netlist-3.3 {unterminated before the next subcircuit} -body {
    set message [errorof {ed::netlist::read $faults open_middle}]
    list [string match "*netlist_faults.spice:[lineof $faults {^.subckt open_middle}]: *" $message] \
        [string match "*no .ends before the next .subckt at line [lineof $faults {^.subckt after_open}]" $message]
} -result {1 1}

test netlist-3.4 {a device line with too few fields} -body {
    set message [errorof {ed::netlist::read $faults short_fields}]
    list [string match "*netlist_faults.spice:[expr {[lineof $faults {^.subckt short_fields}] + 1}]: *" $message] \
        [string match {*device X0 has too few fields*} $message]
} -result {1 1}

test netlist-3.5 {a parameter without '='} -body {
    set message [errorof {ed::netlist::read $faults bare_param}]
    list [string match "*netlist_faults.spice:[expr {[lineof $faults {^.subckt bare_param}] + 1}]: *" $message] \
        [string match {*parameter '0.15' without '='*} $message]
} -result {1 1}

test netlist-3.6 {a device with a fifth terminal} -body {
    errorof {ed::netlist::read $faults extra_terminal}
} -match glob -result {*: device X0 has 5 terminals; expected 4 (drain gate source bulk)}

test netlist-3.7 {a subcircuit with no devices} -body {
    set message [errorof {ed::netlist::read $faults no_devices}]
    list [string match "*netlist_faults.spice:[lineof $faults {^.subckt no_devices}]: *" $message] \
        [string match {*subckt no_devices has no devices} $message]
} -result {1 1}

test netlist-3.8 {a capacitor value that is not a number} -body {
    errorof {ed::netlist::read $faults bad_cap}
} -match glob -result {*: capacitor C0 has value '1.5xf', not a number*}

test netlist-3.9 {an element type the reader does not take} -body {
    errorof {ed::netlist::read $faults resistor}
} -match glob -result {*: element R0 is not supported in a cell subcircuit; accepted element types: X, M, C}

test netlist-3.10 {the subcircuit after an unterminated one reads} -body {
    llength [dict get [ed::netlist::read $faults after_open] devices]
} -result 1

test netlist-3.11 {missing file} -body {
    errorof {ed::netlist::read [file join $::testroot tests cases no_such.spice] forms}
} -match glob -result {netlist file */no_such.spice cannot be read}

cleanupTests
