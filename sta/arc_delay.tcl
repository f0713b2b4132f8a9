# ----------------------------------------------------------------------------
# arc_delay.tcl  clock-to-q delays of one flip-flop cell
# ----------------------------------------------------------------------------
# Usage:
#   EDGESTRIKE_LIBS=a.lib EDGESTRIKE_VERILOG=flop.v EDGESTRIKE_TOP=flop \
#   EDGESTRIKE_CELL=sky130_fd_sc_hd__dfxtp_1 EDGESTRIKE_SLEWS="0.01 0.1" \
#   EDGESTRIKE_LOAD=0.0017 ?EDGESTRIKE_DERATE=late.tcl? \
#       sta -no_init -no_splash -exit sta/arc_delay.tcl
# The netlist holds one instance of the cell between the ports clk and q.
# Slews are in ns and the load in pF, and one line is printed per slew:
#   sta: delay CELL SLEW LOAD rise NS fall NS

source [file join [file dirname [file normalize [info script]]] link.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
set cell  [edgestrike_setting EDGESTRIKE_CELL]
set slews [regexp -all -inline {\S+} [edgestrike_setting EDGESTRIKE_SLEWS]]
set load  [edgestrike_setting EDGESTRIKE_LOAD]
set derate ""
if {[info exists ::env(EDGESTRIKE_DERATE)]} {
    set derate [string trim $::env(EDGESTRIKE_DERATE)]
}

foreach value [concat $slews [list $load]] {
    if {![string is double -strict $value] || $value < 0} {
        puts "sta: '$value' is not a slew in ns or a load in pF"
        exit 1
    }
}

# The caller converts from SI, so the units must be exactly ns and pF
foreach {quantity scale unit} {time 1e-9 ns capacitance 1e-12 pF} {
    if {abs([sta::unit_scale $quantity] / $scale - 1) > 1e-6} {
        puts "sta: the library $quantity unit is [sta::unit_scale $quantity] [sta::unit_suffix $quantity], not 1 $unit"
        exit 1
    }
}

set instances {}
foreach instance [get_cells -quiet *] {
    if {[get_property $instance ref_name] eq $cell} {
        lappend instances [get_full_name $instance]
    }
}
if {[llength $instances] != 1} {
    puts "sta: the netlist holds [llength $instances] instances of $cell, not one"
    exit 1
}
set instance [lindex $instances 0]

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------
# A propagated clock takes its slew from set_input_transition. An ideal
# clock would take set_clock_transition and leave the input slew unused.
create_clock -name clk -period 10 [get_ports clk]
set_propagated_clock [all_clocks]
set_load $load [get_ports q]

if {$derate ne ""} {
    if {![file isfile $derate]} {
        puts "sta: derate file $derate does not exist"
        exit 1
    }
    if {[catch {source $derate} message]} {
        puts "sta: derate file $derate cannot be sourced: [edgestrike_reason $message $derate]"
        exit 1
    }
}

# ----------------------------------------------------------------------------
# Delays
# ----------------------------------------------------------------------------
# The clock arrives at time 0 through a wire without parasitics, so the
# late arrival at Q is the table delay times any late cell derate. OpenSTA
# 3.1 crashes when an arrival property is read before timing is found,
# so sta::find_timing is called after every change.
foreach slew $slews {
    set_input_transition $slew [get_ports clk]
    sta::find_timing
    set delays {}
    foreach edge {rise fall} {
        set arrival [get_property [get_pins $instance/Q] arrival_max_$edge]
        if {![string is double -strict $arrival]} {
            puts "sta: no $edge arrival at $instance/Q"
            exit 1
        }
        lappend delays $edge [format %.7f $arrival]
    }
    puts "sta: delay $cell $slew $load [join $delays]"
}
