# ----------------------------------------------------------------------------
# edgestrike.tcl  package loader and session state
# ----------------------------------------------------------------------------
package require Tcl 8.6

namespace eval ed {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable session [dict create]
    variable pdkroot /opt/pdk
}

# The Makefile gives PDK_ROOT the same default. It is placed in the
# environment, so that Magic and signoff, which read it, find the same kit.
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) $ed::pdkroot
}

# Load order follows the data flow
foreach part {util method progress kit netlist cell extract strike deck cache run interp search prompt contour history pulse power struck refine capacitance interdependent sweep guard unseen constraint device liberty select classes lut worst derate bench report predict resize study} {
    set path [file join [file dirname [info script]] $part.tcl]
    if {[file exists $path]} {
        source $path
    }
}
unset part path

package provide edgestrike 0.1
