# ----------------------------------------------------------------------------
# link.tcl  OpenSTA link that stops on undefined cells
# ----------------------------------------------------------------------------
# Usage:
#   EDGESTRIKE_LIBS="a.lib b.lib" EDGESTRIKE_VERILOG=design.v EDGESTRIKE_TOP=top \
#       sta -no_init -no_splash -exit sta/link.tcl
# OpenSTA 3.1 rejects arguments after the script and gives it an empty argv,
# so the inputs come from the environment. Every message goes to stdout,
# because OpenSTA routes the Tcl stderr channel into its report on stdout.
# A script that sources this file gets the design linked, and the run ends
# with status 1 when it cannot be.

# ----------------------------------------------------------------------------
# Link
# ----------------------------------------------------------------------------
# OpenSTA's message without its "Error: NNN" prefix or the file name
proc edgestrike_reason {message {path ""}} {
    regsub {^Error:\s*(\d+\s+)?} $message {} message
    if {$path ne "" && [string first "$path " $message] == 0} {
        set message [string range $message [string length "$path "] end]
    }
    return $message
}

proc edgestrike_link {libraries netlist top} {
    if {![llength $libraries]} {
        error "sta: no library given"
    }
    foreach library $libraries {
        if {![file isfile $library]} {
            error "sta: library $library does not exist"
        }
        if {[catch {read_liberty $library} message]} {
            error "sta: library $library cannot be read: [edgestrike_reason $message $library]"
        }
    }

    if {![file isfile $netlist]} {
        error "sta: netlist $netlist does not exist"
    }
    if {[catch {read_verilog $netlist} message]} {
        error "sta: netlist $netlist cannot be read: [edgestrike_reason $message $netlist]"
    }

    # OpenSTA 3.1 turns an unknown module into a black box with warning 198
    # and reports success. The link is therefore always made with black boxes
    # allowed, which keeps every instance in the network, and any leaf
    # instance without a Liberty cell is then treated as a failure here.
    suppress_msg 198
    set status [catch {link_design $top} linked]
    unsuppress_msg 198
    if {$status} {
        error "sta: cannot link $top: [edgestrike_reason $linked]"
    }
    if {!$linked} {
        error "sta: cannot link $top"
    }

    # Leaf instances without a Liberty cell
    # The property of a black box is the SWIG null pointer, which reads as NULL.
    set count 0
    set missing [dict create]
    foreach instance [get_cells -quiet -hierarchical *] {
        if {[get_property $instance is_hierarchical]} {
            continue
        }
        incr count
        if {[get_property $instance liberty_cell] eq "NULL"} {
            dict lappend missing [get_property $instance ref_name] [get_full_name $instance]
        }
    }

    if {[dict size $missing]} {
        set lines {}
        foreach cell [lsort [dict keys $missing]] {
            set instances [lsort -dictionary [dict get $missing $cell]]
            lappend lines "sta: cell $cell is defined by no library read (instances: [join $instances])"
        }
        error [join $lines \n]
    }
    return $count
}

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------
proc edgestrike_setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        puts "sta: $name is not set"
        exit 1
    }
    return [string trim $::env($name)]
}

set edgestrike_libraries [regexp -all -inline {\S+} [edgestrike_setting EDGESTRIKE_LIBS]]
set edgestrike_netlist   [edgestrike_setting EDGESTRIKE_VERILOG]
set edgestrike_top       [edgestrike_setting EDGESTRIKE_TOP]

if {[catch {edgestrike_link $edgestrike_libraries $edgestrike_netlist $edgestrike_top} result]} {
    puts $result
    exit 1
}
puts "sta: linked $edgestrike_top with $result instances"
