# ----------------------------------------------------------------------------
# setup.tcl  common set-up sourced by every test file
# ----------------------------------------------------------------------------
package require tcltest
namespace import -force ::tcltest::*

set ::testroot [file dirname [file dirname [file normalize [info script]]]]
if {[file join $::testroot lib] ni $::auto_path} {
    lappend ::auto_path [file join $::testroot lib]
}
package require edgestrike

# Scratch folders live under build/, which git ignores; making it here keeps
# tcltest from reporting it as a file the tests left behind
file mkdir [file join $::testroot build]
proc scratch {name} {
    set path [file join $::testroot build tests $name]
    file delete -force $path
    file mkdir $path
    return $path
}

# An error's message, or an empty string when the script succeeds
proc errorof {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ""
}

# A dict kept in tests/cases/NAME.tcl, comment lines dropped
proc casedict {name} {
    set text [ed::util::readfile [file join $::testroot tests cases $name.tcl]]
    set body [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {dict size $body}]} {
        error "tests/cases/$name.tcl is not a dict"
    }
    return $body
}
