# ----------------------------------------------------------------------------
# tools.test  make tools against missing and wrong tools
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

# A folder of links to every program on PATH but those named, which stands
# in for a machine without them; nothing is installed or removed
proc without {name names} {
    set folder [scratch tools_$name]
    foreach directory [split $::env(PATH) :] {
        foreach path [glob -nocomplain -types {f l} -directory $directory *] {
            set tail [file tail $path]
            if {$tail in $names || [file exists [file join $folder $tail]] || ![file executable $path]} {
                continue
            }
            file link -symbolic [file join $folder $tail] [file normalize $path]
        }
    }
    return $folder
}

# A program that prints TEXT and ignores its arguments and input
proc stub {folder name text} {
    set path [file join $folder $name]
    ed::util::writefile $path "#!/bin/sh\ncat >/dev/null 2>&1\necho '$text'\n"
    file attributes $path -permissions 0755
    return $path
}

# make tools with PATH and extra make variables; status and output
proc tools {path args} {
    set command [list [ed::util::program env] PATH=$path [ed::util::program make] -s -C $::testroot tools {*}$args]
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status $output]
}

# ============================================================================
# Missing tools
# ============================================================================

test tools-1 {a PATH without gnuplot stops the check, naming gnuplot and its package} -body {
    lassign [tools [without gnuplot gnuplot]] status output
    list $status [string match "*missing gnuplot (apt package gnuplot-nox*" $output] \
        [string match "*nothing is simulated*" $output]
} -result {1 1 1}

test tools-2 {a PATH without magic, yosys, sta and signoff names each} -body {
    lassign [tools [without flows {magic yosys sta signoff}]] status output
    list $status {*}[lmap name {magic yosys sta signoff} {regexp -line "^make tools: missing $name \\(" $output}]
} -result {1 1 1 1 1}

test tools-3 {ngspice 44.2 is refused, naming the version it reports} -body {
    set folder [without ngspice ngspice]
    stub $folder ngspice "******\n** ngspice-44.2 : Circuit level simulation program"
    lassign [tools $folder] status output
    list $status [string match "*missing ngspice 45, 'ngspice --version' reports 'ngspice-44.2'*" $output]
} -result {1 1}

test tools-4 {a tclsh that is not 8.6 is refused} -body {
    set folder [scratch tools_tclsh]
    set fake [stub $folder tclsh 8.5.19]
    lassign [tools $::env(PATH) TCLSH=$fake] status output
    list $status [string match "*missing tclsh 8.6, '$fake' reports '8.5.19' (apt package tcl)*" $output]
} -result {1 1}

test tools-5 {a PDK_ROOT without sky130A names the kit files} -body {
    set root [scratch tools_pdk]
    lassign [tools $::env(PATH) PDK_ROOT=$root] status output
    list $status [string match "*missing the sky130A kit file $root/sky130A/libs.tech/combined/sky130.lib.spice*" $output]
} -result {1 1}

test tools-6 {a garbled ngspice answer is refused} -body {
    set folder [without ngspice_garbled ngspice]
    stub $folder ngspice "no version here"
    lassign [tools $folder] status output
    list $status [string match "*reports 'nothing'*" $output]
} -result {1 1}

# ============================================================================
# Complete machine and targets
# ============================================================================

test tools-7 {this machine has every tool and the kit} -body {
    lassign [tools $::env(PATH)] status output
    list $status [string match "make tools: ngspice-45, Tcl 8.6.*, tcllib, its C SHA-256, gnuplot, magic, yosys, sta, signoff, sky130A under *" $output]
} -result {0 1}

test tools-8 {every target that runs a tool depends on the check} -body {
    set rules [dict create]
    foreach line [split [ed::util::readfile [file join $::testroot Makefile]] \n] {
        if {[regexp {^([a-z][a-z-]*):(.*)$} $line -> target needs]} {
            dict set rules $target $needs
        }
    }
    lmap target {lib test bench signoff-plain signoff-rcx signoff-hit signoff-device} {
        expr {"tools" in [dict get $rules $target] ? $target : "$target lacks tools"}
    }
} -result {lib test bench signoff-plain signoff-rcx signoff-hit signoff-device}

cleanupTests
