# ----------------------------------------------------------------------------
# kit.test  kit selection, shipped headers, axes and area
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set cases [file join $::testroot tests cases]
set libfolder [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]

# Fake kit under a scratch PDK_ROOT holding one header file
proc fakekit {name header {filename sky130_fd_sc_hd__tt_025C_1v80.lib}} {
    set root [scratch $name]
    set kit [file join $root sky130A]
    file mkdir [file join $kit libs.ref sky130_fd_sc_hd lib] [file join $kit libs.tech combined]
    ed::util::writefile [file join $kit libs.tech combined sky130.lib.spice] ".lib tt\n.endl tt\n"
    file copy $header [file join $kit libs.ref sky130_fd_sc_hd lib $filename]
    return $root
}

proc withroot {root script} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $root
    set status [catch {uplevel 1 $script} result]
    set ::env(PDK_ROOT) $saved
    return -code $status $result
}

# Copy of the small library with every line matching a pattern removed
proc without {pattern} {
    set kept {}
    foreach line [split [ed::util::readfile [file join $::cases kit_liberty.lib]] \n] {
        if {![regexp $pattern $line]} {
            lappend kept $line
        }
    }
    set path [file join [scratch kit_without] header.lib]
    ed::util::writefile $path [join $kept \n]
    return $path
}

# ============================================================================
# Selection
# ============================================================================

test kit-1.1 {tt at 25 C takes the single 1.80 V header} -body {
    set kit [ed::kit sky130A]
    list [dict get $kit name] [dict get $kit corner] [dict get $kit temp] [dict get $kit vdd] \
        [dict get $kit stem] [file tail [dict get $kit liberty]] [lindex [dict get $kit models] 1] \
        [file tail [lindex [dict get $kit models] 0]] [dict get $kit lib]
} -result {sky130A tt 25.0 1.8 tt_025C_1v80 sky130_fd_sc_hd__tt_025C_1v80.lib tt sky130.lib.spice combined}

test kit-1.2 {kit is kept as session state} -body {
    ed::kit sky130A
    dict get [ed::util::state kit] stem
} -result tt_025C_1v80

test kit-1.3 {kit paths point at files that exist} -body {
    set kit [ed::kit sky130A]
    lmap key {spice lef liberty} {file exists [dict get $kit $key]}
} -result {1 1 1}

test kit-1.4 {tt at 100 C} -body {
    dict get [ed::kit sky130A -temp 100] stem
} -result tt_100C_1v80

test kit-1.5 {ss at -40 C with -vdd 1.6 picks ss_n40C_1v60, not its ccsnoise file} -body {
    set kit [ed::kit sky130A -corner ss -temp -40 -vdd 1.6]
    list [dict get $kit stem] [file tail [dict get $kit liberty]] [dict get $kit vdd] [lindex [dict get $kit models] 1]
} -result {ss_n40C_1v60 sky130_fd_sc_hd__ss_n40C_1v60.lib 1.6 ss}

test kit-1.6 {-vdd takes SPICE suffixes} -body {
    dict get [ed::kit sky130A -corner ss -temp -40 -vdd 1600m] stem
} -result ss_n40C_1v60

test kit-1.7 {ff at -40 C and 1.95 V picks the file without ccsnoise} -body {
    file tail [dict get [ed::kit sky130A -corner ff -temp -40 -vdd 1.95] liberty]
} -result sky130_fd_sc_hd__ff_n40C_1v95.lib

# ============================================================================
# Selection errors
# ============================================================================

test kit-2.1 {a kit that is not installed fails naming it and the installed kits} -body {
    set message [errorof {ed::kit nokit}]
    list [string match "*'nokit'*not installed*" $message] [string match "*installed kits:*sky130A*" $message]
} -result {1 1}

test kit-2.2 {a failed selection keeps the kit state} -body {
    ed::kit sky130A -temp 100
    catch {ed::kit nokit}
    dict get [ed::util::state kit] stem
} -result tt_100C_1v80

test kit-2.3 {unknown corner lists the corners with models and headers} -body {
    errorof {ed::kit sky130A -corner zz}
} -match glob -result {unknown corner 'zz'*accepted: ff, ss, tt}

test kit-2.4 {a model section without shipped headers is refused} -body {
    errorof {ed::kit sky130A -corner sf}
} -match glob -result {unknown corner 'sf'*accepted: ff, ss, tt}

test kit-2.5 {-lib accepts only combined} -body {
    errorof {ed::kit sky130A -lib ngspice}
} -result {unknown model library 'ngspice'; accepted: combined}

test kit-2.6 {ss at 25 C has no header} -body {
    errorof {ed::kit sky130A -corner ss}
} -result {no shipped Liberty header for corner ss at 25 C (supplies: none); temperatures with headers at ss: -40, 100}

test kit-2.7 {ss at -40 C with -vdd auto lists every supply} -body {
    errorof {ed::kit sky130A -corner ss -temp -40}
} -result {-vdd auto is ambiguous for corner ss at -40 C: 6 supplies have shipped headers (1.28, 1.35, 1.40, 1.44, 1.60, 1.76 V); give -vdd}

test kit-2.8 {a supply without a header lists the supplies} -body {
    errorof {ed::kit sky130A -corner ss -temp -40 -vdd 1.5}
} -match glob -result {no shipped Liberty header for corner ss at -40 C and 1.5 V; supplies: 1.28, *, 1.76 V}

test kit-2.9 {a supply just off a header is refused} -body {
    errorof {ed::kit sky130A -corner ss -temp -40 -vdd 1.601}
} -match glob -result {no shipped Liberty header*1.601 V*}

test kit-2.10 {garbled temperature} -body {
    errorof {ed::kit sky130A -temp warm}
} -match glob -result {bad temperature 'warm'*}

test kit-2.11 {garbled supply} -body {
    errorof {ed::kit sky130A -vdd high}
} -match glob -result {bad supply 'high'*}

test kit-2.12 {unknown option} -body {
    errorof {ed::kit sky130A -corners tt}
} -result {ed::kit: unknown option '-corners'; accepted: -lib, -corner, -temp, -vdd}

test kit-2.13 {PDK_ROOT unset takes the default of the Makefile} -body {
    regexp -line {^PDK_ROOT\s*\?=\s*(\S+)$} [ed::util::readfile [file join $::testroot Makefile]] -> makefile
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set status [catch {ed::kit sky130A} kit]
    set ::env(PDK_ROOT) $saved
    list $status [expr {$makefile eq $ed::pdkroot}] [dict get $kit root]
} -result {0 1 /opt/pdk/sky130A}

test kit-2.15 {PDK_ROOT naming a folder without kits fails naming it} -body {
    set root [scratch kit_empty_root]
    withroot $root {errorof {ed::kit sky130A}}
} -match glob -result "kit 'sky130A' is not installed in */kit_empty_root; installed kits: "

test kit-2.14 {an installed kit without the cell library} -body {
    set root [scratch kit_nolibrary]
    file mkdir [file join $root bare libs.ref] [file join $root bare libs.tech]
    withroot $root {errorof {ed::kit bare}}
} -match glob -result {kit 'bare' has no sky130_fd_sc_hd library*}

# ============================================================================
# Header conventions
# ============================================================================

test kit-3.1 {units and scales of the shipped tt header} -body {
    set header [dict get [ed::kit sky130A] header]
    list [dict get $header time_scale] [dict get $header cap_scale] [dict get $header capacitive_load_unit] \
        [dict get $header attributes time_unit] [dict get $header attributes nom_voltage]
} -result {1e-9 1e-12 {1.0 pf} 1ns 1.8}

test kit-3.2 {thresholds of the shipped tt header} -body {
    set attributes [dict get [ed::kit sky130A] header attributes]
    lmap key {input_threshold_pct_rise output_threshold_pct_fall slew_lower_threshold_pct_rise
        slew_upper_threshold_pct_fall slew_derate_from_library} {dict get $attributes $key}
} -result {50.0 50.0 20.0 80.0 1.0}

test kit-3.3 {operating conditions and voltage map} -body {
    set header [dict get [ed::kit sky130A] header]
    list [dict get $header operating_conditions] \
        [dict get $header voltage_map VPWR] [dict get $header voltage_map VGND] [dict get $header voltage_map VPB]
} -result {{name tt_025C_1v80 voltage 1.8 process 1.0 temperature 25.0 tree_type balanced_tree} 1.8 0.0 1.8}

test kit-3.4 {driver waveform keeps the file's numbers} -body {
    set waveform [dict get [ed::kit sky130A] header driver_waveform]
    list [dict get $waveform template] [dict get $waveform variables] [dict get $waveform name] \
        [llength [dict get $waveform index_1]] [dict get $waveform index_2] \
        [llength [dict get $waveform values]] [lindex [dict get $waveform values] end]
} -result {driver_waveform_template {input_net_transition normalized_voltage} ramp 8 {0.0000000000 0.5000000000 1.0000000000} 8 {0.0000000000 1.2500000000 2.5000000000}}

test kit-3.5 {attributes inside groups stay out of the library attributes} -body {
    set header [ed::kit::header [file join $cases kit_liberty.lib]]
    list [dict exists $header attributes capacitance] [dict exists $header attributes voltage] \
        [dict get $header attributes default_max_transition]
} -result {0 0 1.5}

test kit-3.6 {a garbled header fails naming the file and the missing attribute} -body {
    errorof {ed::kit::header [file join $cases kit_header_garbled.lib]}
} -match glob -result {shipped header */kit_header_garbled.lib lacks time_unit}

test kit-3.7 {a garbled header installed in a kit fails in ed::kit} -body {
    set root [fakekit kit_garbled [file join $cases kit_header_garbled.lib]]
    withroot $root {errorof {ed::kit sky130A}}
} -match glob -result {shipped header */sky130_fd_sc_hd__tt_025C_1v80.lib lacks time_unit}

test kit-3.8 {the small library is complete} -body {
    set root [fakekit kit_complete [file join $cases kit_liberty.lib]]
    withroot $root {dict get [ed::kit sky130A] stem}
} -result tt_025C_1v80

foreach {number attribute pattern} {
    1  time_unit                     {time_unit}
    2  capacitive_load_unit          {capacitive_load_unit}
    3  nom_voltage                   {nom_voltage}
    4  input_threshold_pct_rise      {input_threshold_pct_rise}
    5  input_threshold_pct_fall      {input_threshold_pct_fall}
    6  output_threshold_pct_rise     {output_threshold_pct_rise}
    7  output_threshold_pct_fall     {output_threshold_pct_fall}
    8  slew_lower_threshold_pct_rise {slew_lower_threshold_pct_rise}
    9  slew_lower_threshold_pct_fall {slew_lower_threshold_pct_fall}
    10 slew_upper_threshold_pct_rise {slew_upper_threshold_pct_rise}
    11 slew_upper_threshold_pct_fall {slew_upper_threshold_pct_fall}
} {
    test kit-4.$number "a header without $attribute fails naming it" -body {
        errorof {ed::kit::header [without $pattern]}
    } -match glob -result "shipped header *header.lib lacks $attribute"
}

test kit-4.12 {a header without operating_conditions fails naming it} -body {
    set path [file join [scratch kit_conditions] header.lib]
    ed::util::writefile $path [string map {{operating_conditions ("} {other_conditions ("}} \
        [ed::util::readfile [file join $cases kit_liberty.lib]]]
    errorof {ed::kit::header $path}
} -match glob -result {shipped header *header.lib lacks operating_conditions}

test kit-4.13 {a time unit outside the accepted ones} -body {
    set path [file join [scratch kit_timeunit] header.lib]
    ed::util::writefile $path [string map {{"1ns"} {"1fortnight"}} [ed::util::readfile [file join $cases kit_liberty.lib]]]
    errorof {ed::kit::header $path}
} -match glob -result {*time_unit '1fortnight'; accepted:*}

test kit-4.14 {a capacitance unit outside the accepted ones} -body {
    set path [file join [scratch kit_capunit] header.lib]
    ed::util::writefile $path [string map {{"pf"} {"nf"}} [ed::util::readfile [file join $cases kit_liberty.lib]]]
    errorof {ed::kit::header $path}
} -match glob -result {*capacitive_load_unit '1.0 nf'; accepted units: ff, pf}

test kit-4.15 {femtofarad capacitance unit} -body {
    set path [file join [scratch kit_ffunit] header.lib]
    ed::util::writefile $path [string map {{"pf"} {"ff"}} [ed::util::readfile [file join $cases kit_liberty.lib]]]
    dict get [ed::kit::header $path] cap_scale
} -result 1e-15

test kit-4.16 {nom_voltage must equal the supply in the file name} -body {
    set path [file join [scratch kit_nominal] header.lib]
    ed::util::writefile $path [string map {{nom_voltage : 1.8000000000} {nom_voltage : 1.6000000000}} \
        [ed::util::readfile [file join $cases kit_liberty.lib]]]
    set root [fakekit kit_nominal_root $path]
    withroot $root {errorof {ed::kit sky130A}}
} -match glob -result {shipped header * gives nom_voltage 1.6, not its supply 1.8 V}

test kit-4.17 {unreadable header} -body {
    errorof {ed::kit::header [file join $cases no_such_header.lib]}
} -match glob -result {shipped header * cannot be read}

# ============================================================================
# Index axes
# ============================================================================

test kit-5.1 {dfxtp_1 delay axes at tt in seconds and farads} -body {
    set axes [ed::kit::axes [ed::kit sky130A] dfxtp_1]
    list [dict get $axes delay index_1] [dict get $axes delay index_2]
} -result {{1e-11 2.30506e-11 5.31329e-11 1.22474e-10 2.82311e-10 6.50743e-10 1.5e-9} {5e-16 1.31045e-15 3.43455e-15 9.00162e-15 2.35923e-14 6.18331e-14 1.62058e-13}}

test kit-5.2 {dfxtp_1 constraint axes at tt} -body {
    set axes [ed::kit::axes [ed::kit sky130A] sky130_fd_sc_hd__dfxtp_1]
    dict get $axes constraint
} -result {index_1 {1e-11 5e-10 1.5e-9} index_2 {1e-11 5e-10 1.5e-9}}

test kit-5.3 {cell missing from the Liberty} -body {
    errorof {ed::kit::axes [ed::kit sky130A] dfxtp_9}
} -match glob -result {cell sky130_fd_sc_hd__dfxtp_9 is not in */sky130_fd_sc_hd__tt_025C_1v80.lib}

test kit-5.4 {axes skip cell_fall, hold and pulse-width tables and never read values} -body {
    set path [file join $cases kit_liberty.lib]
    set kit [dict create liberty $path header [ed::kit::header $path]]
    ed::kit::axes $kit dfxtp_1
} -result {delay {index_1 {1e-11 1e-10 1.5e-9} index_2 {5e-16 1e-14 1.62058e-13}} constraint {index_1 {1e-11 5e-10 1.5e-9} index_2 {2e-11 6e-10 1.6e-9}}}

test kit-5.5 {a cell without setup_rising} -body {
    set path [file join $cases kit_liberty.lib]
    set kit [dict create liberty $path header [ed::kit::header $path]]
    errorof {ed::kit::axes $kit nosetup_1}
} -match glob -result {cell sky130_fd_sc_hd__nosetup_1 in * has no setup_rising rise_constraint table}

test kit-5.6 {a delay template with its variables swapped} -body {
    set path [file join $cases kit_liberty.lib]
    set kit [dict create liberty $path header [ed::kit::header $path]]
    errorof {ed::kit::axes $kit swapped_1}
} -result {table template del_swapped has variable_1 'total_output_net_capacitance', expected input_net_transition}

# ============================================================================
# Area
# ============================================================================

test kit-6.1 {dfxtp_1 area from the LEF} -body {
    ed::kit::area [ed::kit sky130A] dfxtp_1
} -result 20.0192

test kit-6.2 {missing macro} -body {
    errorof {ed::kit::area [ed::kit sky130A] dfxtp_9}
} -match glob -result {macro sky130_fd_sc_hd__dfxtp_9 is not in */sky130_fd_sc_hd.lef}

test kit-power-1 {leakage_power_unit in watts, a garbled unit refused} -body {
    list [dict get [ed::kit sky130A] header power_scale] [ed::kit::powerscale here 10pW] [ed::kit::powerscale here 1uW] \
        [errorof {ed::kit::powerscale here 1nJ}] [errorof {ed::kit::powerscale here nW}]
} -result {1e-9 1e-11 1e-6 {shipped header here gives leakage_power_unit '1nJ'; accepted units: pW, nW, uW, mW} {shipped header here gives leakage_power_unit 'nW'; accepted units: pW, nW, uW, mW}}

cleanupTests
