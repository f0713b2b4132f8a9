# ----------------------------------------------------------------------------
# hit_timing.tcl  flip-flop path without and with the late derate
# ----------------------------------------------------------------------------
# Usage:
#   EDGESTRIKE_LIBS=a.lib EDGESTRIKE_VERILOG=flop.v EDGESTRIKE_TOP=flop \
#   EDGESTRIKE_DERATE=late.tcl EDGESTRIKE_SLEW=0.01 EDGESTRIKE_LOAD=0.0017 \
#   EDGESTRIKE_PERIOD=10 EDGESTRIKE_OUTPUT_DELAY=1 \
#       sta -no_init -no_splash -exit sta/hit_timing.tcl
# The netlist runs from the port d through flip-flops to the port q, all
# clocked from the port clk. Times are in ns and the load in pF.

source [file join [file dirname [file normalize [info script]]] link.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
set derate [edgestrike_setting EDGESTRIKE_DERATE]
set values [dict create]
foreach name {SLEW LOAD PERIOD OUTPUT_DELAY} {
    set value [edgestrike_setting EDGESTRIKE_$name]
    if {![string is double -strict $value] || $value < 0} {
        puts "sta: EDGESTRIKE_$name '$value' is not a non-negative number"
        exit 1
    }
    dict set values $name $value
}
if {![file isfile $derate]} {
    puts "sta: derate file $derate does not exist"
    exit 1
}

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------
create_clock -name clk -period [dict get $values PERIOD] [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition [dict get $values SLEW] [get_ports clk]
set_input_delay 0 -clock clk [get_ports d]
set_output_delay [dict get $values OUTPUT_DELAY] -clock clk [get_ports q]
set_load [dict get $values LOAD] [get_ports q]

# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------
# Arrival and slack of the worst late path to q, in ns. The figures are
# read before report_checks, which frees the path ends of an earlier search
# and leaves OpenSTA to crash on them.
proc edgestrike_path {} {
    set ends [find_timing_paths -to [get_ports q] -path_delay max]
    if {[llength $ends] != 1} {
        puts "sta: [llength $ends] late paths end at q, not one"
        exit 1
    }
    set end [lindex $ends 0]
    set figures [list [expr {[$end data_arrival_time] * 1e9}] [expr {[$end slack] * 1e9}]]
    report_checks -to [get_ports q] -path_delay max -fields {slew cap input_pins} -digits 4
    return $figures
}

puts "sta: without derate"
lassign [edgestrike_path] plainArrival plainSlack

if {[catch {source $derate} message]} {
    puts "sta: derate file $derate cannot be sourced: [edgestrike_reason $message $derate]"
    exit 1
}
puts "sta: with derate [file tail $derate]"
lassign [edgestrike_path] deratedArrival deratedSlack

puts [format "sta: path q arrival %.4f ns plain, %.4f ns derated" $plainArrival $deratedArrival]
puts [format "sta: path q slack %.4f ns plain, %.4f ns derated" $plainSlack $deratedSlack]
