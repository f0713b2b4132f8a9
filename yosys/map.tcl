# ----------------------------------------------------------------------------
# map.tcl  Yosys mapping of a small design onto a library
# ----------------------------------------------------------------------------
package require json

namespace eval mapping {
    variable usage "usage: yosys -c yosys/map.tcl -- LIBRARY DESIGN ?-top MODULE? ?-flops COUNT|auto?"
    variable library ""
}

# ----------------------------------------------------------------------------
# Messages
# ----------------------------------------------------------------------------
proc mapping::fail {message} {
    variable library
    if {$library ne ""} {
        set message "$library: $message"
    }
    puts stderr "mapping: $message"
    exit 1
}

# Warnings in the log of a command that reads or uses the library
# ABC's scorr step warns on every purely combinational network, which is what
# remains once the flip-flops are mapped, so that one line is not counted.
proc mapping::warnings {log what} {
    set found {}
    foreach line [split $log \n] {
        if {![regexp {^(ABC: )?Warning\M} $line]} {
            continue
        }
        if {[string match "*network is combinational*" $line]} {
            continue
        }
        lappend found [string trim $line]
    }
    if {[llength $found]} {
        fail "Yosys warns while $what: [join $found {; }]"
    }
}

# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------
proc mapping::binary {} {
    if {[file exists /proc/self/exe]} {
        return [file readlink /proc/self/exe]
    }
    return [lindex [auto_execok yosys] 0]
}

# A syntax error in a Liberty file ends Yosys at once, before a script can say
# which file it was. The library is therefore read first in a separate Yosys
# process, whose exit status and log are reported here with the file's name.
proc mapping::probe {path} {
    set script "read_liberty -lib \"$path\"; dfflibmap -info -liberty \"$path\""
    if {[catch {exec [binary] -Q -T -p $script 2>@1} log]} {
        set errors [lsearch -all -inline -regexp [split $log \n] {ERROR}]
        if {![llength $errors]} {
            set errors [lrange [split [string trim $log] \n] end end]
        }
        fail "Yosys cannot read the library: [join [lmap line $errors {string trim $line}] {; }]"
    }
    warnings $log "reading the library"
    return $log
}

# Library cells dfflibmap would use, each with the internal type it replaces
proc mapping::targets {log} {
    set targets {}
    foreach {- cell type} [regexp -all -inline -line {^\s+\\(\S+) (_\S+_) \(} $log] {
        dict lappend targets $cell "\$$type"
    }
    return $targets
}

# Cells of the library with no state group and an output function
proc mapping::combinational {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {/\*.*?\*/} $text "" text

    set cells {}
    set start 0
    while {[regexp -indices -start $start {\mcell\s*\(\s*"?([^")]+?)"?\s*\)\s*\{} $text match name]} {
        set depth 0
        set index [lindex $match 1]
        set length [string length $text]
        for {} {$index < $length} {incr index} {
            switch -- [string index $text $index] {
                "\{" {incr depth}
                "\}" {
                    incr depth -1
                    if {$depth == 0} {
                        break
                    }
                }
            }
        }
        set body [string range $text [lindex $match 1] $index]
        set start [expr {$index + 1}]
        if {[regexp {\m(ff|latch|ff_bank|latch_bank|statetable)\s*\(|\mclock_gating_integrated_cell\M} $body]} {
            continue
        }
        if {[regexp {\mfunction\s*:} $body]} {
            lappend cells [string range $text {*}$name]
        }
    }
    return $cells
}

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
# Class of an internal storage cell type (flop, latch, memory), or ""
proc mapping::storage {type} {
    set name [string tolower $type]
    if {[regexp {^\$_?(ff|dff|dffe|adff|adffe|aldff|aldffe|sdff|sdffe|sdffce|dffsr|dffsre)(_|$)} $name]} {
        return flop
    }
    if {[regexp {^\$_?(dlatch|adlatch|dlatchsr|sr)(_|$)} $name]} {
        return latch
    }
    if {[regexp {^\$mem(_v2)?$} $name]} {
        return memory
    }
    return ""
}

# Cell counts by type over the whole design
proc mapping::celltypes {} {
    set text [yosys tee -q -s result.string stat -json]
    if {[catch {json::json2dict $text} stat] || ![dict exists $stat design num_cells_by_type]} {
        fail "stat -json gave no cell counts"
    }
    return [dict get $stat design num_cells_by_type]
}

proc mapping::listing {counts} {
    join [lmap {type count} $counts {format "%s x%d" $type $count}] ", "
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------
set env(TMPDIR) /tmp

if {[llength $argv] < 2} {
    mapping::fail $mapping::usage
}
set options [dict create -top "" -flops auto]
lassign $argv library design
foreach {name value} [lrange $argv 2 end] {
    if {![dict exists $options $name]} {
        mapping::fail "unknown option '$name'; accepted: [join [dict keys $options] {, }]"
    }
    dict set options $name $value
}
if {[llength $argv] % 2} {
    mapping::fail "option '[lindex $argv end]' has no value"
}
set flops [dict get $options -flops]
if {$flops ne "auto" && (![string is integer -strict $flops] || $flops < 1)} {
    mapping::fail "bad -flops '$flops': expected a positive count or auto"
}
set top [dict get $options -top]
if {$top eq ""} {
    set top [file rootname [file tail $design]]
}

# ----------------------------------------------------------------------------
# Library read
# ----------------------------------------------------------------------------
set library [file normalize $library]
if {![file exists $library]} {
    mapping::fail "library $library does not exist"
}
if {![file isfile $library] || ![file readable $library]} {
    mapping::fail "library $library is not a readable file"
}
set mapping::library $library

set targets [mapping::targets [mapping::probe $library]]
set classes {}
dict for {cell types} $targets {
    foreach type $types {
        dict set classes [mapping::storage $type] $cell
    }
}
set logic [mapping::combinational $library]

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------
set design [file normalize $design]
if {![file isfile $design]} {
    mapping::fail "design $design does not exist"
}
yosys read_verilog $design
yosys synth -top $top

# Storage the library must take
set needed {}
set bits 0
dict for {type count} [mapping::celltypes] {
    set class [mapping::storage $type]
    if {$class ne ""} {
        dict set needed $class $type $count
        incr bits $count
    }
}
if {$bits == 0} {
    mapping::fail "design $design holds no flip-flop or latch"
}
if {$flops eq "auto"} {
    set flops $bits
}

# dfflegalize, which dfflibmap runs, ends Yosys when a storage class has no
# library cell at all, so that case is reported here first.
dict for {class counts} $needed {
    if {![dict exists $classes $class]} {
        set word [dict get {flop flip-flop latch latch memory memory} $class]
        mapping::fail "no $word cell that dfflibmap can use, so [mapping::listing $counts] would be left unmapped"
    }
}

# ----------------------------------------------------------------------------
# Mapping
# ----------------------------------------------------------------------------
mapping::warnings [yosys tee -s result.string dfflibmap -liberty $library] "mapping flip-flops"

# An explicit read_lib argument makes ABC read the Liberty file itself rather
# than the merged SCL cache, so that its warnings about the file are logged.
if {[llength $logic]} {
    mapping::warnings [yosys tee -s result.string abc -liberty $library -liberty_args {-M 0}] "mapping logic"
}
yosys opt_clean
mapping::warnings [yosys tee -s result.string stat -liberty $library] "reporting area"

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
set unmapped {}
set used {}
set total 0
dict for {type count} [mapping::celltypes] {
    if {[mapping::storage $type] ne ""} {
        dict set unmapped $type $count
    } elseif {[dict exists $targets $type]} {
        dict set used $type $count
        incr total $count
    }
}
if {[dict size $unmapped]} {
    mapping::fail "[mapping::listing $unmapped] left unmapped after dfflibmap"
}
if {$total != $flops} {
    mapping::fail "library storage cells used $total times, expected $flops ([mapping::listing $used])"
}

puts "mapping: $library: $top maps with [mapping::listing $used], no storage cell unmapped"
flush stdout
