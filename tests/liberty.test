# ----------------------------------------------------------------------------
# liberty.test  Liberty text, file names and refused results
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

# Case dicts
set kit    [casedict liberty_kit]
set cell   [casedict liberty_cell]
set result [casedict liberty_result]
set full   sky130_fd_sc_hd__dfxtp_1

proc cells {{cell {}}} {
    if {$cell eq ""} {
        set cell $::cell
    }
    dict create dfxtp_1 $cell
}

proc results {{result {}}} {
    if {$result eq ""} {
        set result $::result
    }
    dict create $::full $result
}

proc libtext {args} {
    set options [dict merge [dict create kit $::kit cell $::cell result $::result run tests/liberty.test] $args]
    ed::liberty::text [dict get $options kit] [cells [dict get $options cell]] \
        [results [dict get $options result]] nohit [dict get $options run]
}

# Text of the first group that opens with HEAD, up to its closing brace
proc group {text head} {
    set start [string first $head $text]
    if {$start < 0} {
        return ""
    }
    set depth 0
    for {set index $start} {$index < [string length $text]} {incr index} {
        switch -- [string index $text $index] {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [string range $text $start $index]
                }
            }
        }
    }
    return ""
}

proc session {} {
    ed::util::setstate kit $::kit
    ed::util::setstate cells [cells]
    ed::util::setstate results [results]
    dict unset ::ed::session strike
}

# ----------------------------------------------------------------------------
# File names
# ----------------------------------------------------------------------------
test liberty-1.1 {name from the kit stem, plain netlist} -body {
    ed::liberty::filename $kit [cells] nohit
} -result edgestrike_tt_025C_1v80_nohit.lib

test liberty-1.2 {extracted netlist adds _rcx} -body {
    ed::liberty::filename $kit [cells [dict replace $cell kind extracted]] nohit
} -result edgestrike_tt_025C_1v80_nohit_rcx.lib

test liberty-1.3 {another stem is followed, never a fixed name} -body {
    ed::liberty::filename [dict replace $kit stem ss_n40C_1v60] [cells] nohit
} -result edgestrike_ss_n40C_1v60_nohit.lib

test liberty-1.4 {written file and library group share the stem} -body {
    session
    set path [ed::write_liberty [scratch liberty-1.4]]
    list [file tail $path] [regexp -line {^library \("edgestrike_tt_025C_1v80_nohit"\) \{$} [ed::util::readfile $path]]
} -result {edgestrike_tt_025C_1v80_nohit.lib 1}

test liberty-1.5 {extracted library group carries _rcx} -body {
    set text [libtext cell [dict replace $cell kind extracted] result [dict replace $result kind extracted]]
    regexp -line {^library \("edgestrike_tt_025C_1v80_nohit_rcx"\) \{$} $text
} -result 1

test liberty-1.6 {rebuilt file is identical} -body {
    session
    set first [ed::util::readfile [ed::write_liberty [scratch liberty-1.6a]]]
    set second [ed::util::readfile [ed::write_liberty [scratch liberty-1.6b]]]
    expr {$first eq $second}
} -result 1

# ----------------------------------------------------------------------------
# Units and orientation
# ----------------------------------------------------------------------------
test liberty-2.1 {seconds to ns at one delay entry} -body {
    set table [group [group [libtext] {pin ("Q")}] cell_rise]
    regexp {"0.333000, 0.387000"} $table
} -result 1

test liberty-2.2 {farads to pF on a pin} -body {
    set pin [group [libtext] {pin ("CLK")}]
    list [regexp {\n\s+capacitance : 0.0018125;} $pin] [regexp {rise_capacitance : 0.0018750;} $pin]
} -result {1 1}

test liberty-2.3 {load index in pF, slew index in ns} -body {
    set table [group [group [libtext] {pin ("Q")}] cell_rise]
    list [regexp {index_1\("0.010000, 0.500000, 1.500000"\)} $table] [regexp {index_2\("0.0005000, 0.0100000"\)} $table]
} -result {1 1}

test liberty-2.4 {delay rows follow index_1} -body {
    set table [group [group [libtext] {pin ("Q")}] cell_fall]
    regexp -all -inline {"[^"]*"} [string range $table [string first values $table] end]
} -result {{"0.274000, 0.312000"} {"0.305000, 0.346000"} {"0.362000, 0.407000"}}

test liberty-2.5 {constraint rows follow index_1, the clock slew} -body {
    set text [libtext]
    set table [group [string range $text [string first {"setup_rising"} $text] end] rise_constraint]
    list [regexp {index_1\("0.010000, 0.500000"\)} $table] \
        [regexp -all -inline {"[^"]*"} [string range $table [string first values $table] end]]
} -result {1 {{"0.061000, 0.112000, 0.223000"} {"0.044000, 0.097000, 0.205000"}}}

test liberty-2.6 {negative hold printed with its sign} -body {
    set text [libtext]
    set table [group [string range $text [string first {"hold_rising"} $text] end] fall_constraint]
    regexp {values\("-0.054000, -0.092000, -0.218000"} $table
} -result 1

test liberty-2.7 {a value that rounds to zero is not printed as -0} -body {
    ed::liberty::figure -1e-16 1e-9 time
} -result 0.000000

# ----------------------------------------------------------------------------
# Templates, header and cell attributes
# ----------------------------------------------------------------------------
test liberty-3.1 {delay template by shape} -body {
    group [libtext] {lu_table_template ("del_1_3_2")}
} -result {lu_table_template ("del_1_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2");
    }}

test liberty-3.2 {constraint template by shape} -body {
    group [libtext] {lu_table_template ("vio_2_3")}
} -result {lu_table_template ("vio_2_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2, 3");
    }}

test liberty-3.3 {tables name their template} -body {
    set text [libtext]
    list [regexp -all {cell_rise \("del_1_3_2"\)} $text] [regexp -all {rise_constraint \("vio_2_3"\)} $text]
} -result {1 2}

test liberty-3.4 {header comments state criterion, run, netlist, tau and no hit} -body {
    set text [libtext]
    set head [string range $text 0 [string first library $text]]
    list [regexp {/\* Criterion: setup and hold are the least} $head] \
        [regexp {/\* Run: tests/liberty.test \*/} $head] \
        [regexp {/\* Netlist: plain \(sky130_fd_sc_hd.spice\) \*/} $head] \
        [regexp {tau = 90 ps is taken from a 90 nm study .* not calibrated for sky130} $head] \
        [regexp {/\* Delay and constraint tables are measured with no hit. \*/} $head]
} -result {1 1 1 1 1}

test liberty-3.5 {each constraint group states the criterion} -body {
    regexp -all {timing \(\) \{\n\s+/\* Criterion: setup and hold} [libtext]
} -result 2

test liberty-3.6 {units, thresholds and conditions from the kit header} -body {
    set text [libtext]
    list [regexp {time_unit : "1ns";} $text] [regexp {capacitive_load_unit \(1.0000000000, "pf"\);} $text] \
        [regexp {slew_upper_threshold_pct_fall : 80.00000000;} $text] \
        [regexp {default_operating_conditions : "tt_025C_1v80";} $text] \
        [regexp {voltage_map \("VPWR", 1.8000000000\);} $text]
} -result {1 1 1 1 1}

test liberty-3.7 {driver waveform copied from the kit header} -body {
    set waveform [group [libtext] {normalized_driver_waveform ("driver_waveform_template")}]
    list [regexp {index_1\("0.0100000000, 0.0230506000,} $waveform] \
        [regexp {"0.0000000000, 1.2500000000, 2.5000000000"\);} $waveform] \
        [regexp {driver_waveform_name : "ramp";} $waveform]
} -result {1 1 1}

test liberty-3.8 {driver_model only when the header has it} -body {
    set bare [dict replace $kit header [dict replace [dict get $kit header] attributes \
        [dict remove [dict get $kit header attributes] driver_model]]]
    list [regexp -all {driver_model} [libtext]] [regexp -all {driver_model} [libtext kit $bare]]
} -result {2 0}

test liberty-3.9 {no wire load and no power templates} -body {
    regexp -all {wire_load|power_lut_template|internal_power} [libtext]
} -result 0

test liberty-3.10 {state group from the role table} -body {
    group [libtext] {ff ("IQ","IQ_N")}
} -result {ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }}

test liberty-3.11 {supply pins and related supplies} -body {
    set text [libtext]
    list [regexp {pg_pin \("VNB"\) \{\n\s+pg_type : "pwell";} $text] \
        [regexp -all {related_power_pin : "VPWR";} $text] [regexp -all {related_ground_pin : "VGND";} $text]
} -result {1 3 3}

test liberty-3.12 {pins in role table order, clock marked} -body {
    set text [libtext]
    set names [lmap {match name} [regexp -all -inline {\spin \("([A-Z]+)"\)} $text] {set name}]
    list $names [regexp -all {clock : "true";} $text]
} -result {{CLK D Q} 1}

test liberty-3.13 {output function and load limit} -body {
    set pin [group [libtext] {pin ("Q")}]
    list [regexp {function : "IQ";} $pin] [regexp {max_capacitance : 0.0100000;} $pin]
} -result {1 1}

test liberty-3.14 {area from the role table} -body {
    regexp {area : 20.019200;} [libtext]
} -result 1

test liberty-3.15 {area from the kit when the role table has none} -setup {
    if {[llength [info commands ::ed::kit::area]]} {
        rename ::ed::kit::area ::ed::kit::area.saved
    }
    namespace eval ::ed::kit {}
    proc ::ed::kit::area {kit name} {return 21.5}
} -body {
    regexp {area : 21.500000;} [libtext cell [dict replace $cell table [dict remove [dict get $cell table] area]]]
} -cleanup {
    rename ::ed::kit::area {}
    if {[llength [info commands ::ed::kit::area.saved]]} {
        rename ::ed::kit::area.saved ::ed::kit::area
    }
} -result 1

test liberty-3.16 {session strike tau goes into the header} -body {
    session
    ed::util::setstate strike {tau 50e-12}
    set text [ed::util::readfile [ed::write_liberty [scratch liberty-3.16]]]
    dict unset ::ed::session strike
    regexp {/\* tau = 50 ps is not calibrated for sky130} $text
} -result 1

test liberty-3.17 {-run names the run in the header} -body {
    session
    set text [ed::util::readfile [ed::write_liberty [scratch liberty-3.17] -run {make lib (flows/nohit.tcl)}]]
    regexp {/\* Run: make lib \(flows/nohit.tcl\) \*/} $text
} -result 1

# ----------------------------------------------------------------------------
# Greatest slew and load
# ----------------------------------------------------------------------------
test liberty-4.1 {greatest value in either order} -body {
    list [ed::liberty::greatest {{1e-11 5e-10} {1e-11 1.5e-9}}] [ed::liberty::greatest {{1e-11 1.5e-9} {1e-11 5e-10}}]
} -result {1.5e-9 1.5e-9}

test liberty-4.2 {clock limit held by its delay table} -body {
    regexp {max_transition : 1.500000;} [group [libtext] {pin ("CLK")}]
} -result 1

test liberty-4.3 {clock limit held by its constraint table} -body {
    set changed $result
    dict set changed delay CLK Q index_1 {1.0e-11 5.0e-10 1.2e-9}
    foreach check {setup_rising hold_rising} {
        dict set changed constraint D $check index_1 {1.0e-11 1.4e-9}
    }
    regexp {max_transition : 1.400000;} [group [libtext result $changed] {pin ("CLK")}]
} -result 1

test liberty-4.4 {data limit from the constrained slew} -body {
    set changed $result
    foreach check {setup_rising hold_rising} {
        dict set changed constraint D $check index_2 {1.0e-11 5.0e-10 1.3e-9}
    }
    regexp {max_transition : 1.300000;} [group [libtext result $changed] {pin ("D")}]
} -result 1

# ----------------------------------------------------------------------------
# Minimum pulse width
# ----------------------------------------------------------------------------
set pulsed $result
dict set pulsed pulse CLK {
    index_1         {1.0e-11 5.0e-10 1.5e-9}
    rise_constraint {1.63e-10 8.3333e-10 2.5e-9}
    fall_constraint {2.35e-10 8.3333e-10 2.5e-9}
}
dict set pulsed pulse_criterion {minimum pulse width is the least clock pulse that captures}

test liberty-6.1 {one min_pulse_width group on the clock pin, in ns} -body {
    set clock [group [libtext result $pulsed] {pin ("CLK")}]
    group $clock {timing ()}
} -result {timing () {
                /* Criterion: minimum pulse width is the least clock pulse that captures */
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("width_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.163000, 0.833330, 2.500000");
                }
                fall_constraint ("width_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.235000, 0.833330, 2.500000");
                }
            }}

test liberty-6.2 {the pulse template has one variable} -body {
    group [libtext result $pulsed] {lu_table_template ("width_3")}
} -result {lu_table_template ("width_3") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }}

test liberty-6.3 {no pulse result writes no pulse group} -body {
    list [regexp -all min_pulse_width [libtext]] [regexp -all width_ [libtext]]
} -result {0 0}

test liberty-6.4 {clock limit held by the pulse table} -body {
    set changed $pulsed
    dict set changed pulse CLK index_1 {1.0e-11 5.0e-10 1.6e-9}
    regexp {max_transition : 1.600000;} [group [libtext result $changed] {pin ("CLK")}]
} -result 1

test liberty-6.5 {a pulse on a data pin, a short or garbled table and no criterion are refused} -body {
    set messages {}
    set changed [dict replace $pulsed pulse [dict create D [dict get $pulsed pulse CLK]]]
    lappend messages [errorof {libtext result $changed}]
    set changed $pulsed
    dict set changed pulse CLK rise_constraint {1.63e-10 8.3333e-10}
    lappend messages [errorof {libtext result $changed}]
    dict set changed pulse CLK rise_constraint {1.63e-10 floor 2.5e-9}
    lappend messages [errorof {libtext result $changed}]
    lappend messages [errorof {libtext result [dict remove $pulsed pulse_criterion]}]
    join $messages \n
} -result {cell sky130_fd_sc_hd__dfxtp_1, pulse width of D: D is not a clock pin
cell sky130_fd_sc_hd__dfxtp_1, pulse width of CLK, rise_constraint: 2 entries for 3 index_1 values
cell sky130_fd_sc_hd__dfxtp_1, pulse width of CLK, rise_constraint: entry 1 'floor' is not a number
cell sky130_fd_sc_hd__dfxtp_1: no pulse_criterion}

# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------
set leaky $result
dict set leaky leakage {!CLK&!D&!Q 1.0e-11 CLK&D&Q 3.0e-11}
set powered $kit
dict set powered header power_scale 1e-9

test liberty-7.1 {leakage by state in nW, and their mean as the cell's figure} -body {
    set written [group [libtext kit $powered result $leaky] {cell ("sky130_fd_sc_hd__dfxtp_1")}]
    regexp -inline {leakage_power.*?cell_leakage_power : [0-9.]+;} $written
} -result {{leakage_power () {
            value : 0.010000000;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.030000000;
            when : "CLK&D&Q";
        }
        cell_leakage_power : 0.020000000;}}

test liberty-7.2 {no leakage result writes no leakage} -body {
    regexp -all {leakage_power \(\)|cell_leakage_power} [libtext kit $powered]
} -result 0

test liberty-7.3 {no state, a non-positive or garbled power, an empty when and no unit are refused} -body {
    set messages {}
    foreach leakage {{} {CLK&D&Q 0.0} {CLK&D&Q 3pW} {{ } 1e-11}} {
        lappend messages [errorof {libtext kit $powered result [dict replace $leaky leakage $leakage]}]
    }
    lappend messages [errorof {libtext result $leaky}]
    join $messages \n
} -result {cell sky130_fd_sc_hd__dfxtp_1: the leakage result holds no state
cell sky130_fd_sc_hd__dfxtp_1, leakage at CLK&D&Q: '0.0' is not a positive number
cell sky130_fd_sc_hd__dfxtp_1, leakage at CLK&D&Q: '3pW' is not a positive number
cell sky130_fd_sc_hd__dfxtp_1: a leakage state has an empty when
kit header (leakage_power_unit): no power_scale}

# ----------------------------------------------------------------------------
# Internal energy
# ----------------------------------------------------------------------------
set energetic $result
dict set energetic delay CLK Q rise_power {{1.8e-14 2.0e-14} {1.9e-14 2.1e-14} {2.0e-14 2.2e-14}}
dict set energetic delay CLK Q fall_power {{1.5e-14 -2.0e-15} {1.6e-14 -1.0e-15} {1.7e-14 0.0}}

test liberty-8.1 {internal energy on the output pin in pJ, by clock slew and load} -body {
    set pin [group [libtext result $energetic] {pin ("Q")}]
    # Backslash continuations fold to a space, as in the braced result below
    regsub -all {\\\n\s*} [group $pin {internal_power ()}] { }
} -result {internal_power () {
                related_pin : "CLK";
                rise_power ("energy_3_2") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.0005000, 0.0100000");
                    values("0.0180000, 0.0200000", \
                        "0.0190000, 0.0210000", \
                        "0.0200000, 0.0220000");
                }
                fall_power ("energy_3_2") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.0005000, 0.0100000");
                    values("0.0150000, -0.0020000", \
                        "0.0160000, -0.0010000", \
                        "0.0170000, 0.0000000");
                }
            }}

test liberty-8.2 {the energy template is a power template} -body {
    group [libtext result $energetic] {power_lut_template ("energy_3_2")}
} -result {power_lut_template ("energy_3_2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2");
    }}

set inputEnergy $result
dict set inputEnergy pins CLK energy {index_1 {1.0e-11 1.5e-9} rise_power {1.9e-14 1.87e-14} fall_power {2.39e-14 2.36e-14}}

test liberty-8.4 {input edge energy on its pin in pJ, by slew} -body {
    set text [libtext result $inputEnergy]
    list [group [group $text {pin ("CLK")}] {internal_power ()}] [group $text {power_lut_template ("energy_2")}] \
        [regexp -all {internal_power} [group $text {pin ("D")}]]
} -result {{internal_power () {
                rise_power ("energy_2") {
                    index_1("0.010000, 1.500000");
                    values("0.0190000, 0.0187000");
                }
                fall_power ("energy_2") {
                    index_1("0.010000, 1.500000");
                    values("0.0239000, 0.0236000");
                }
            }} {power_lut_template ("energy_2") {
        variable_1 : "input_transition_time";
        index_1("1, 2");
    }} 0}

test liberty-8.5 {input energy on an output or with a missing entry is refused} -body {
    set changed $inputEnergy
    dict set changed pins Q energy [dict get $inputEnergy pins CLK energy]
    set messages [list [errorof {libtext result $changed}]]
    set changed $inputEnergy
    dict set changed pins CLK energy fall_power {2.39e-14}
    lappend messages [errorof {libtext result $changed}]
    join $messages \n
} -result {cell sky130_fd_sc_hd__dfxtp_1, energy of Q: pin Q is an output, not an input
cell sky130_fd_sc_hd__dfxtp_1, energy of CLK, fall_power: 1 entries for 2 index_1 values}

test liberty-8.3 {one energy table alone, a short row and an unknown voltage unit are refused} -body {
    set messages {}
    set changed $energetic
    dict unset changed delay CLK Q fall_power
    lappend messages [errorof {libtext result $changed}]
    set changed $energetic
    dict set changed delay CLK Q rise_power {{1.8e-14} {1.9e-14 2.1e-14} {2.0e-14 2.2e-14}}
    lappend messages [errorof {libtext result $changed}]
    set other $kit
    dict set other header attributes voltage_unit 1kV
    lappend messages [errorof {libtext kit $other result $energetic}]
    join $messages \n
} -result {cell sky130_fd_sc_hd__dfxtp_1, delay arc CLK to Q: no fall_power
cell sky130_fd_sc_hd__dfxtp_1, delay arc CLK to Q, rise_power: row 0 has 1 entries for 2 index_2 values
kit header voltage_unit '1kV' is not a number of V or mV}

# ----------------------------------------------------------------------------
# Refused input
# ----------------------------------------------------------------------------
test liberty-5.1 {a worst_q variant needs the hit sweep and the worst_q sweep} -body {
    session
    dict unset ::ed::session setu
    dict unset ::ed::session worst
    set first [errorof {ed::write_liberty [scratch liberty-5.1] -variant worst_q=10f}]
    ed::util::setstate setu {}
    list $first [errorof {ed::write_liberty [scratch liberty-5.1] -variant worst_q=10f}]
} -result {{ed::write_liberty -variant worst_q=10f: the session holds no hit sweep, because the hit part of ed::contour is not built yet (signoff/pending, scope:cmd:contour_hit); run ed::sweep CELL and ed::worst::sweep CELL -charge Q first} {ed::write_liberty -variant worst_q=10f: no worst_q sweep in the session; run ed::worst::sweep CELL -charge Q first}}

test liberty-5.2 {variant names checked in the text as well} -body {
    list [errorof {ed::liberty::text $kit [cells] [results] hit tests/liberty.test}] \
        [errorof {ed::liberty::variant worst_q=fast}] [errorof {ed::liberty::variant worst_q=-5f}] \
        [ed::liberty::variant worst_q=10f] [ed::liberty::variant worst_q=1e-14] [ed::liberty::charge worst_q=10f]
} -result {{Liberty variant 'hit' is neither nohit nor worst_q=Q (for example worst_q=10f)} {Liberty variant 'worst_q=fast': the charge 'fast' is not a positive charge such as 10f} {Liberty variant 'worst_q=-5f': the charge '-5f' is not a positive charge such as 10f} worst_q=10f worst_q=10f 1e-14}

test liberty-5.3 {cells of two kinds in one call} -body {
    set other [dict replace $cell name sky130_fd_sc_hd__dfxtp_2 short dfxtp_2 kind extracted]
    errorof {ed::liberty::text $kit [dict create dfxtp_1 $cell dfxtp_2 $other] [results] nohit run}
} -result {cells of two netlist kinds in one library (plain: dfxtp_1; extracted: dfxtp_2); write each kind on its own}

test liberty-5.4 {cell with no result} -body {
    errorof {ed::liberty::text $kit [cells] {} nohit run}
} -result {cell sky130_fd_sc_hd__dfxtp_1 has no result}

test liberty-5.5 {no delay result} -body {
    errorof {libtext result [dict remove $result delay]}
} -result {cell sky130_fd_sc_hd__dfxtp_1: no delay}

test liberty-5.6 {empty delay result} -body {
    errorof {libtext result [dict replace $result delay {}]}
} -result {cell sky130_fd_sc_hd__dfxtp_1: no delay result}

test liberty-5.7 {no constraint result} -body {
    errorof {libtext result [dict remove $result constraint]}
} -result {cell sky130_fd_sc_hd__dfxtp_1: no constraint}

test liberty-5.8 {constrained pin without a result} -body {
    errorof {libtext result [dict replace $result constraint {}]}
} -result {cell sky130_fd_sc_hd__dfxtp_1: no constraint result for pin D}

test liberty-5.9 {missing hold} -body {
    set changed $result
    dict unset changed constraint D hold_rising
    errorof {libtext result $changed}
} -result {cell sky130_fd_sc_hd__dfxtp_1, pin D: no hold_rising result}

test liberty-5.10 {missing delay table} -body {
    set changed $result
    dict unset changed delay CLK Q fall_transition
    errorof {libtext result $changed}
} -result {cell sky130_fd_sc_hd__dfxtp_1, delay arc CLK to Q: no fall_transition}

test liberty-5.11 {status word in a delay table} -body {
    set changed $result
    dict set changed delay CLK Q cell_fall {{2.74e-10 3.12e-10} {3.05e-10 3.46e-10} {3.62e-10 upset}}
    errorof {libtext result $changed}
} -result {cell sky130_fd_sc_hd__dfxtp_1, delay arc CLK to Q, cell_fall: row 2, entry 1 'upset' is not a number}

test liberty-5.12 {empty entry in a constraint table} -body {
    set changed $result
    dict set changed constraint D setup_rising fall_constraint {{1.18e-10 {} 2.81e-10} {9.9e-11 1.41e-10 2.64e-10}}
    errorof {libtext result $changed}
} -result {cell sky130_fd_sc_hd__dfxtp_1, setup_rising of D, fall_constraint: row 0, entry 1 '' is not a number}

test liberty-5.13 {row one entry short of index_2} -body {
    set changed $result
    dict set changed delay CLK Q rise_transition {{3.1e-11 9.4e-11} {3.3e-11} {3.6e-11 9.9e-11}}
    errorof {libtext result $changed}
} -result {cell sky130_fd_sc_hd__dfxtp_1, delay arc CLK to Q, rise_transition: row 1 has 1 entries for 2 index_2 values}

test liberty-5.14 {row one entry past index_2} -body {
    set changed $result
    dict set changed constraint D hold_rising rise_constraint {{-3.9e-11 -8.7e-11 -1.79e-10 -2.0e-10} {-2.2e-11 -7.1e-11 -1.62e-10}}
    errorof {libtext result $changed}
} -result {cell sky130_fd_sc_hd__dfxtp_1, hold_rising of D, rise_constraint: row 0 has 4 entries for 3 index_2 values}

test liberty-5.15 {row count one short of index_1} -body {
    set changed $result
    dict set changed delay CLK Q cell_rise {{3.01e-10 3.52e-10} {3.33e-10 3.87e-10}}
    errorof {libtext result $changed}
} -result {cell sky130_fd_sc_hd__dfxtp_1, delay arc CLK to Q, cell_rise: 2 rows for 3 index_1 values}

test liberty-5.16 {index that does not increase} -body {
    set changed $result
    dict set changed delay CLK Q index_2 {1.0e-14 5.0e-16}
    errorof {libtext result $changed}
} -result {cell sky130_fd_sc_hd__dfxtp_1, delay arc CLK to Q, index_2: entry 1 (5.0e-16) does not increase on 1.0e-14}

test liberty-5.17 {garbled index} -body {
    set changed $result
    dict set changed constraint D setup_rising index_1 {1.0e-11 fast}
    errorof {libtext result $changed}
} -result {cell sky130_fd_sc_hd__dfxtp_1, setup_rising of D, index_1: entry 1 'fast' is not a number}

test liberty-5.18 {input pin without capacitance} -body {
    set changed $result
    dict unset changed pins D
    errorof {libtext result $changed}
} -result {cell sky130_fd_sc_hd__dfxtp_1, pin D: no capacitance result}

test liberty-5.19 {garbled capacitance} -body {
    set changed $result
    dict set changed pins CLK fall_capacitance 1.75fF
    errorof {libtext result $changed}
} -result {cell sky130_fd_sc_hd__dfxtp_1, pin CLK, fall_capacitance: '1.75fF' is not a number}

test liberty-5.20 {result of the other netlist kind} -body {
    errorof {libtext result [dict replace $result kind extracted]}
} -result {result of sky130_fd_sc_hd__dfxtp_1 is for the extracted netlist, but the cell is plain}

test liberty-5.21 {result without a criterion} -body {
    errorof {libtext result [dict remove $result criterion]}
} -result {result of sky130_fd_sc_hd__dfxtp_1: no criterion}

test liberty-5.22 {delay arc to a pin the cell does not have} -body {
    set changed $result
    dict set changed delay CLK Q_N [dict get $result delay CLK Q]
    errorof {libtext result $changed}
} -result {cell sky130_fd_sc_hd__dfxtp_1, delay arc CLK to Q_N: 'Q_N' is not a pin of the cell; pins: CLK, D, Q}

test liberty-5.23 {constraint related to an output} -body {
    set changed $result
    dict set changed constraint D setup_rising related Q
    errorof {libtext result $changed}
} -result {cell sky130_fd_sc_hd__dfxtp_1, setup_rising of D: pin Q is an output, not an input}

test liberty-5.24 {unknown timing type} -body {
    set changed $result
    dict set changed delay CLK Q type combinational
    errorof {libtext result $changed}
} -result {unknown timing_type of CLK to Q in sky130_fd_sc_hd__dfxtp_1 'combinational'; accepted: rising_edge, falling_edge}

test liberty-5.25 {kit header without a threshold} -body {
    set bare [dict replace $kit header [dict replace [dict get $kit header] attributes \
        [dict remove [dict get $kit header attributes] slew_lower_threshold_pct_fall]]]
    errorof {libtext kit $bare}
} -result {kit header has no slew_lower_threshold_pct_fall}

test liberty-5.26 {supply missing from the voltage map} -body {
    set changed $cell
    dict set changed table supplies VPWR voltage_name VDDX
    errorof {libtext cell $changed}
} -result {role table of sky130_fd_sc_hd__dfxtp_1, pg_pin VPWR: voltage 'VDDX' is not in the kit's voltage_map; accepted: VSS, KAPWR, LOWLVPWR, VGND, VNB, VPB, VPWR, VPWRIN}

test liberty-5.27 {unknown state group} -body {
    set changed $cell
    dict set changed table group kind statetable
    errorof {libtext cell $changed}
} -result {unknown state group of sky130_fd_sc_hd__dfxtp_1 'statetable'; accepted: ff, latch}

test liberty-5.28 {unknown option} -body {
    session
    errorof {ed::write_liberty [scratch liberty-5.28] -corner ss}
} -result {ed::write_liberty: unknown option '-corner'; accepted: -variant, -cells, -run, -leave}

test liberty-5.29 {cell not loaded} -body {
    session
    errorof {ed::write_liberty [scratch liberty-5.29] -cells {dfstp_4}}
} -result {ed::write_liberty: cell 'dfstp_4' is not loaded; loaded: dfxtp_1}

test liberty-5.30 {no results in the session} -body {
    session
    dict unset ::ed::session results
    errorof {ed::write_liberty [scratch liberty-5.30]}
} -result {no results loaded; run ed::contour first}

test liberty-5.31 {no run named anywhere} -body {
    session
    ed::util::setstate results [results [dict remove $result run]]
    errorof {ed::write_liberty [scratch liberty-5.31]}
} -result {ed::write_liberty: no run is named; give -run or a run in the results}

test liberty-5.32 {a refused result keeps the written file} -body {
    session
    set dir [scratch liberty-5.32]
    set path [ed::write_liberty $dir]
    set before [ed::util::readfile $path]
    set changed $result
    dict set changed delay CLK Q cell_rise {{3.01e-10 3.52e-10} {3.33e-10 NA} {3.91e-10 4.48e-10}}
    ed::util::setstate results [results $changed]
    set message [errorof {ed::write_liberty $dir}]
    list $message [expr {[ed::util::readfile $path] eq $before}] [llength [glob -directory $dir *]]
} -result {{cell sky130_fd_sc_hd__dfxtp_1, delay arc CLK to Q, cell_rise: row 1, entry 1 'NA' is not a number} 1 1}

test liberty-5.33 {comment text that would close the comment} -body {
    errorof {libtext run {make */ lib}}
} -result {comment text may not contain '*/': Run: make */ lib}

# ----------------------------------------------------------------------------
# Reading back

test liberty-6.1 {written tables read back in the file's units} -body {
    set dir [scratch liberty-6.1]
    set path [file join $dir back.lib]
    ed::util::writefile $path [libtext]
    set tables [ed::liberty::tables $path]
    list [dict get $tables $full D setup_rising rise_constraint values] \
         [dict get $tables $full D hold_rising fall_constraint index_2] \
         [lindex [dict get $tables $full Q rising_edge cell_rise values] 1 0]
} -result {{{0.061000 0.112000 0.223000} {0.044000 0.097000 0.205000}} {0.010000 0.500000 1.500000} 0.333000}

test liberty-6.2 {a number that is not one is refused} -body {
    set path [file join [scratch liberty-6.2] bad.lib]
    ed::util::writefile $path [string map {0.061000 0.06x} [libtext]]
    errorof {ed::liberty::tables $path}
} -match glob -result {Liberty file *bad.lib: '0.06x' in values is not a number}

test liberty-6.3 {an unbalanced brace is refused} -body {
    set path [file join [scratch liberty-6.3] cut.lib]
    ed::util::writefile $path "[libtext]\n\}\n"
    errorof {ed::liberty::tables $path}
} -match glob -result {Liberty file *cut.lib has an unbalanced '\}'}

test liberty-6.4 {a file cut short is refused} -body {
    set path [file join [scratch liberty-6.4] short.lib]
    set text [libtext]
    ed::util::writefile $path [string range $text 0 [expr {[string last "\}" $text] - 1}]]
    errorof {ed::liberty::tables $path}
} -match glob -result {Liberty file *short.lib ends inside library}

test liberty-6.5 {a missing file is refused} -body {
    errorof {ed::liberty::tables /nonexistent/none.lib}
} -result {Liberty file /nonexistent/none.lib does not exist}

test liberty-6.6 {a timing group without its type is refused} -body {
    set path [file join [scratch liberty-6.6] untyped.lib]
    ed::util::writefile $path [regsub {timing_type : "setup_rising";} [libtext] {}]
    errorof {ed::liberty::tables $path}
} -match glob -result {Liberty file *untyped.lib: a timing group of sky130_fd_sc_hd__dfxtp_1/D has no timing_type}

# ----------------------------------------------------------------------------
# Left-out cells
# ----------------------------------------------------------------------------
test liberty-7.1 {a left-out cell is named in the header and has no cell group} -body {
    session
    set path [ed::write_liberty [scratch liberty-7.1] -leave {dfxtp_1 {its class D setup_rising rise_constraint misses}}]
    set text [ed::util::readfile $path]
    list [file tail $path] [regexp -all -line {^\s*cell\s*\(} $text] \
        [regexp -line {^/\* Left out: sky130_fd_sc_hd__dfxtp_1, its class D setup_rising rise_constraint misses \*/$} $text] \
        [string match "*\n\}\n" $text]
} -result {edgestrike_tt_025C_1v80_nohit.lib 0 1 1}

test liberty-7.2 {a full name may be left out, and the extracted name is kept} -body {
    ed::util::setstate kit $::kit
    ed::util::setstate cells [cells [dict replace $cell kind extracted]]
    ed::util::setstate results [results [dict replace $result kind extracted]]
    file tail [ed::write_liberty [scratch liberty-7.2] -leave [list $full {misses}]]
} -result edgestrike_tt_025C_1v80_nohit_rcx.lib

test liberty-7.3 {leaving out a cell that is not loaded is refused} -body {
    session
    errorof {ed::write_liberty [scratch liberty-7.3] -leave {dfstp_4 {misses}}}
} -result {ed::write_liberty: cell 'dfstp_4' to leave out is not among those written: dfxtp_1}

test liberty-7.4 {a left-out cell needs a reason} -body {
    session
    errorof {ed::write_liberty [scratch liberty-7.4] -leave {dfxtp_1 { }}}
} -result {ed::write_liberty: cell 'dfxtp_1' is left out with no reason}

test liberty-7.5 {an odd -leave list is refused and the old file is kept} -body {
    session
    set dir [scratch liberty-7.5]
    set path [ed::write_liberty $dir]
    set before [ed::util::readfile $path]
    list [errorof {ed::write_liberty $dir -leave {dfxtp_1}}] [expr {[ed::util::readfile $path] eq $before}]
} -result {{ed::write_liberty: -leave takes cell and reason pairs, got 'dfxtp_1'} 1}

test liberty-7.6 {tables read back carry the related pin} -body {
    session
    set tables [ed::liberty::tables [ed::write_liberty [scratch liberty-7.6]]]
    list [dict get $tables $full D setup_rising rise_constraint related_pin] \
        [dict get $tables $full Q rising_edge cell_fall related_pin]
} -result {CLK CLK}

cleanupTests
