# ----------------------------------------------------------------------------
# edgestrike.tcl  package loader and session state
# ----------------------------------------------------------------------------
package require Tcl 8.6

namespace eval ed {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable session [dict create]
}

# Load order follows the data flow
foreach part {util kit netlist cell extract strike deck cache run interp search contour interdependent sweep device liberty classes lut report predict} {
    set path [file join [file dirname [info script]] $part.tcl]
    if {[file exists $path]} {
        source $path
    }
}
unset part path

package provide edgestrike 0.1
