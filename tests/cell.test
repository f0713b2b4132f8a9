# ----------------------------------------------------------------------------
# cell.test  role tables, role resolution, struck node and net roles
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set cases [file join $::testroot tests cases]
set renamed [file join $cases cell_dfxtp_1_renamed.spice]
set renamedtable [file join $cases cell_dfxtp_1_renamed.tcl]
set realtable [file join $::testroot cells dfxtp_1.tcl]
set kit [ed::kit sky130A]
set kitspice [dict get $kit spice]

# Runs a script with the package root in a scratch folder, so that subcircuit
# files of test netlists never replace the ones the flows use.
proc inscratch {name script} {
    set saved $::ed::root
    set ::ed::root [scratch $name]
    set status [catch {uplevel 1 $script} result]
    set ::ed::root $saved
    return -code $status $result
}

# Role table copy with one text replacement
proc tablecopy {name from to} {
    set path [file join [scratch $name] dfxtp_1.tcl]
    set text [ed::util::readfile $::realtable]
    if {[string first $from $text] < 0} {
        error "'$from' is not in the role table"
    }
    ed::util::writefile $path [string map [list $from $to] $text]
    return $path
}

# Table of the structural rule alone, for cells without a role table here
proc ruletable {pin edge constrained} {
    dict create clock [list pin $pin edge $edge] constrained $constrained supplies {
        VGND {pg_type primary_ground} VNB {pg_type pwell} VPB {pg_type nwell} VPWR {pg_type primary_power}
    }
}

# ============================================================================
# Loading
# ============================================================================

test cell-1.1 {short name loads the plain kit subcircuit} -body {
    set cell [ed::cell dfxtp_1]
    list [dict get $cell name] [dict get $cell short] [dict get $cell kind] [dict get $cell node] \
        [expr {[dict get $cell netlist] eq [file normalize $kitspice]}] [llength [dict get $cell devices]] \
        [dict get $cell ports]
} -result {sky130_fd_sc_hd__dfxtp_1 dfxtp_1 plain a_466_413# 1 24 {CLK D VGND VNB VPB VPWR Q}}

test cell-1.2 {full name gives the same cell} -body {
    set cell [ed::cell sky130_fd_sc_hd__dfxtp_1]
    list [dict get $cell name] [dict get $cell short] [dict get $cell node]
} -result {sky130_fd_sc_hd__dfxtp_1 dfxtp_1 a_466_413#}

test cell-1.3 {the subcircuit is written alone under build/netlists/plain} -body {
    set cell [ed::cell dfxtp_1]
    set text [ed::util::readfile [dict get $cell subckt]]
    list [file tail [file dirname [dict get $cell subckt]]] [file tail [dict get $cell subckt]] \
        [regexp -all -nocase -line {^\.subckt} $text] [regexp -all -line {^X} $text]
} -result {plain sky130_fd_sc_hd__dfxtp_1.spice 1 24}

test cell-1.4 {session state keeps the other cells} -body {
    ed::util::setstate cells {other {name other}}
    ed::cell dfxtp_1
    lsort [dict keys [ed::util::state cells]]
} -result {dfxtp_1 other}

test cell-1.5 {role table keys reach the cell} -body {
    set table [dict get [ed::cell dfxtp_1] table]
    list [dict get $table class] [dict get $table clock] [dict keys [dict get $table pins]] \
        [dict get $table constrained] [dict get $table storage] [dict get $table supplies VNB pg_type]
} -result {flip-flop {pin CLK edge rise} {CLK D Q} D {master a_466_413# slave a_891_413#} pwell}

test cell-1.6 {levels before the active edge} -body {
    dict get [ed::cell dfxtp_1] levels
} -result {a_466_413# !D a_634_159# D a_891_413# Q a_1059_315# !Q}

# ============================================================================
# Loading errors
# ============================================================================

test cell-2.1 {unknown cell names it and the cells with role tables} -body {
    errorof {ed::cell dfxtp_9}
} -match glob -result {unknown cell 'dfxtp_9'; cells with role tables: *dfxtp_1*}

test cell-2.2 {a cell with a table but not in the netlist} -body {
    errorof {ed::cell dfxtp_1 -netlist [file join $cases netlist_forms.spice]}
} -match glob -result {subckt sky130_fd_sc_hd__dfxtp_1 is not in */netlist_forms.spice}

test cell-2.3 {unknown netlist kind} -body {
    errorof {ed::cell dfxtp_1 -kind rcx}
} -result {unknown netlist kind 'rcx'; accepted: plain, extracted}

test cell-2.4 {extracted needs its netlist} -body {
    errorof {ed::cell dfxtp_1 -kind extracted}
} -result {ed::cell: -kind extracted needs -netlist}

test cell-2.5 {unknown option} -body {
    errorof {ed::cell dfxtp_1 -nodes auto}
} -result {ed::cell: unknown option '-nodes'; accepted: -node, -netlist, -kind, -table}

test cell-2.6 {a table for another cell} -body {
    set path [tablecopy cell_othername {name         sky130_fd_sc_hd__dfxtp_1} {name sky130_fd_sc_hd__dfxtp_2}]
    errorof {ed::cell dfxtp_1 -table $path}
} -match glob -result {role table * is for sky130_fd_sc_hd__dfxtp_2, not sky130_fd_sc_hd__dfxtp_1}

test cell-2.7 {a table that is not a dict} -body {
    set path [file join [scratch cell_notdict] dfxtp_1.tcl]
    ed::util::writefile $path "# banner\nname sky130_fd_sc_hd__dfxtp_1 class\n"
    errorof {ed::cell dfxtp_1 -table $path}
} -match glob -result {role table */dfxtp_1.tcl is not a Tcl dict}

test cell-2.8 {a table without a key the later stages need} -body {
    set path [tablecopy cell_nostorage {storage {master a_466_413# slave a_891_413#}} {}]
    errorof {ed::cell dfxtp_1 -table $path}
} -match glob -result {role table */dfxtp_1.tcl lacks 'storage'}

test cell-2.9 {a device spec without its diffusion pair} -body {
    set path [tablecopy cell_badspec {M1 {gate D          diff {VPWR a_381_47#}        family pfet_01v8_hvt}} \
        {M1 {gate D diff {VPWR} family pfet_01v8_hvt}}]
    errorof {ed::cell dfxtp_1 -table $path}
} -match glob -result {role table *: device of role M1 must be {gate NET diff {NET NET} family FAMILY}, got *}

test cell-2.10 {a clock edge other than rise or fall} -body {
    set path [tablecopy cell_badedge {clock        {pin CLK edge rise}} {clock {pin CLK edge both}}]
    errorof {ed::cell dfxtp_1 -table $path}
} -match glob -result {role table *: clock must be {pin NAME edge rise|fall}, got 'pin CLK edge both'}

test cell-2.11 {a storage net the netlist lacks} -body {
    set path [tablecopy cell_badstorage {slave a_891_413#} {slave a_999_413#}]
    errorof {ed::cell dfxtp_1 -table $path}
} -match glob -result {role table */dfxtp_1.tcl, storage slave: net a_999_413# is not an internal net of sky130_fd_sc_hd__dfxtp_1}

test cell-2.12 {missing role table file} -body {
    errorof {ed::cell dfxtp_1 -table [file join $cases no_such_table.tcl]}
} -match glob -result {role table */no_such_table.tcl cannot be read}

test cell-2.14 {a netlist port missing from the role table} -body {
    set path [tablecopy cell_noport {    D    {direction input}} {}]
    errorof {ed::cell dfxtp_1 -table $path}
} -match glob -result {port D of sky130_fd_sc_hd__dfxtp_1 is neither a pin nor a supply of role table */dfxtp_1.tcl}

test cell-2.15 {a role table pin missing from the netlist} -body {
    set path [tablecopy cell_extrapin {    D    {direction input}} "    D    {direction input}\n    DE   {direction input}"]
    errorof {ed::cell dfxtp_1 -table $path}
} -match glob -result {pin DE of role table */dfxtp_1.tcl is not a port of sky130_fd_sc_hd__dfxtp_1 in *}

test cell-2.13 {the kit must be selected before the default netlist is read} -body {
    set saved [ed::util::state kit]
    dict unset ::ed::session kit
    set message [errorof {ed::cell dfxtp_1}]
    ed::util::setstate kit $saved
    set message
} -result {no kit loaded; run ed::kit first}

# ============================================================================
# Role resolution
# ============================================================================

test cell-3.1 {master_pd resolves to X21, X17 and X4} -body {
    lsort [dict get [ed::cell dfxtp_1] roles master_pd]
} -result {X17 X21 X4}

test cell-3.2 {master_pu resolves to X5, X4 and X17} -body {
    lsort [dict get [ed::cell dfxtp_1] roles master_pu]
} -result {X17 X4 X5}

test cell-3.3 {aliases of the source study} -body {
    set roles [dict get [ed::cell dfxtp_1] roles]
    lmap alias {M1 M2 M3 M4} {dict get $roles $alias}
} -result {X5 X4 X17 X21}

test cell-3.4 {a role that resolves to nothing names the role and the spec} -body {
    set table [ed::cell::table $realtable]
    dict set table roles master_pd [list {gate D diff {VGND a_381_47#} family pfet_01v8_hvt}]
    errorof {ed::cell::resolve $table [ed::netlist::read $kitspice sky130_fd_sc_hd__dfxtp_1]}
} -result {role master_pd resolves to no device of sky130_fd_sc_hd__dfxtp_1: nothing matches {gate D diff {VGND a_381_47#} family pfet_01v8_hvt}}

test cell-3.5 {a role that resolves to nothing stops ed::cell} -body {
    set path [tablecopy cell_norole {{gate D          diff {VGND a_381_47#}        family nfet_01v8}} \
        {{gate D diff {VGND a_381_47#} family nfet_01v8_lvt}}]
    errorof {ed::cell dfxtp_1 -table $path}
} -match glob -result {role master_pd resolves to no device*}

test cell-3.6 {diffusion pairs compare unordered and nets without '#'} -body {
    set table [ed::cell::table $realtable]
    dict set table roles master_pd [list {gate d diff {A_381_47 VGND} family nfet_01v8}]
    dict get [ed::cell::resolve $table [ed::netlist::read $kitspice sky130_fd_sc_hd__dfxtp_1]] master_pd
} -result X21

test cell-3.7 {the renamed copy resolves by terminals to its own instance names} -body {
    set roles [ed::cell::resolve [ed::cell::table $renamedtable] [ed::netlist::read $renamed sky130_fd_sc_hd__dfxtp_1]]
    list [lsort [dict get $roles master_pd]] [lmap alias {M1 M2 M3 M4} {dict get $roles $alias}]
} -result {{X16 X4 X8} {X21 X8 X4 X16}}

test cell-3.8 {two netlists with equal device counts per role} -body {
    set plain [ed::netlist::read $kitspice sky130_fd_sc_hd__dfxtp_1]
    set other [ed::netlist::read $kitspice sky130_fd_sc_hd__dfxtp_1]
    lsort [dict get [ed::cell::resolve [ed::cell::table $realtable] $plain $other] master_pd]
} -result {X17 X21 X4}

test cell-3.9 {a netlist with an extra finger differs, in both orders} -body {
    set table [ed::cell::table $realtable]
    set plain [ed::netlist::read $kitspice sky130_fd_sc_hd__dfxtp_1]
    set finger [lindex [dict get $plain devices] 21]
    dict set finger name X99
    set other $plain
    dict lappend other devices $finger
    list [errorof {ed::cell::resolve $table $plain $other}] [errorof {ed::cell::resolve $table $other $plain}]
} -result {{role master_pd resolves to 3 devices on sky130_fd_sc_hd__dfxtp_1 (X21 X17 X4) and 4 on the other netlist (X21 X99 X17 X4)} {role master_pd resolves to 4 devices on sky130_fd_sc_hd__dfxtp_1 (X21 X99 X17 X4) and 3 on the other netlist (X21 X17 X4)}}

# ============================================================================
# Struck node
# ============================================================================

test cell-4.1 {-node auto finds the master storage node by structure} -body {
    dict get [ed::cell::structure [ed::cell::table $realtable] [ed::netlist::read $kitspice sky130_fd_sc_hd__dfxtp_1]] node
} -result a_466_413#

test cell-4.2 {the structural rule does not depend on device order} -body {
    set netlist [ed::netlist::read $kitspice sky130_fd_sc_hd__dfxtp_1]
    dict set netlist devices [lreverse [dict get $netlist devices]]
    dict get [ed::cell::structure [ed::cell::table $realtable] $netlist] node
} -result a_466_413#

test cell-4.3 {-node auto on the renamed, reordered and swapped copy} -body {
    inscratch cell_renamed {
        set cell [ed::cell dfxtp_1 -netlist $renamed -table $renamedtable]
    }
    list [dict get $cell node] [file tail [dict get $cell netlist]]
} -result {mstore cell_dfxtp_1_renamed.spice}

test cell-4.4 {auto and a role table that disagree} -body {
    set path [tablecopy cell_disagree {storage {master a_466_413# slave a_891_413#}} {storage {master a_1059_315# slave a_891_413#}}]
    errorof {ed::cell dfxtp_1 -table $path}
} -match glob -result {-node auto finds a_466_413# as the master storage node of sky130_fd_sc_hd__dfxtp_1, but role table * names a_1059_315#}

test cell-4.5 {the renamed copy against the real role table} -body {
    inscratch cell_renamed_real {
        errorof {ed::cell dfxtp_1 -netlist $renamed -table $realtable}
    }
} -match glob -result {role master_pd resolves to no device of sky130_fd_sc_hd__dfxtp_1: nothing matches {gate a_27_47# *}}

test cell-4.6 {-node takes any internal net} -body {
    dict get [ed::cell dfxtp_1 -node a_891_413#] node
} -result a_891_413#

test cell-4.7 {-node takes a net without its trailing '#'} -body {
    dict get [ed::cell dfxtp_1 -node A_634_159] node
} -result a_634_159#

test cell-4.8 {-node refuses a port} -body {
    errorof {ed::cell dfxtp_1 -node Q}
} -match glob -result {unknown net 'Q' for dfxtp_1; accepted: internal nets such as a_27_47#, *}

test cell-4.9 {-node refuses an unknown net} -body {
    errorof {ed::cell dfxtp_1 -node a_1_1#}
} -result {unknown net 'a_1_1#' for dfxtp_1; accepted: internal nets such as a_27_47#, a_193_47#, a_381_47#, a_466_413#, a_561_413#, a_592_47#, ... (11 in all)}

test cell-4.10 {a cell without a clocked stage} -body {
    errorof {ed::cell::structure [ruletable A rise A] [ed::netlist::read $kitspice sky130_fd_sc_hd__inv_1]}
} -result {no clocked input stage held by a clocked keeper in sky130_fd_sc_hd__inv_1}

# dfxtp_1 with the keeper's rail transistors X10 and X14 split into a series
# chain of a given length, which lengthens both keeper paths to the rails
proc longkeeper {length} {
    set netlist [ed::netlist::read $::kitspice sky130_fd_sc_hd__dfxtp_1]
    set devices {}
    foreach device [dict get $netlist devices] {
        set name [dict get $device name]
        if {$name ni {X10 X14}} {
            lappend devices $device
            continue
        }
        set rail [expr {$name eq "X10" ? "VPWR" : "VGND"}]
        set inner [expr {$name eq "X10" ? "a_561_413#" : "a_592_47#"}]
        set from $rail
        for {set step 1} {$step < $length} {incr step} {
            set to chain_${name}_$step
            lappend devices [dict replace $device name $name.$step drain $from source $to]
            set from $to
        }
        lappend devices [dict replace $device name $name.$length drain $from source $inner]
    }
    dict set netlist devices $devices
    return $netlist
}

test cell-4.11 {a keeper path of three transistors holds the node} -body {
    dict get [ed::cell::structure [ed::cell::table $realtable] [longkeeper 2]] node
} -result a_466_413#

test cell-4.12 {a keeper path of four transistors does not} -body {
    errorof {ed::cell::structure [ed::cell::table $realtable] [longkeeper 3]}
} -result {no clocked input stage held by a clocked keeper in sky130_fd_sc_hd__dfxtp_1}

test cell-4.13 {two input stages equally near the data pin are ambiguous} -body {
    set netlist [ed::netlist::read $kitspice sky130_fd_sc_hd__dfxtp_1]
    set map {a_466_413# copy_store a_561_413# copy_up a_592_47# copy_down}
    foreach device [dict get $netlist devices] {
        if {[dict get $device name] in {X4 X17 X2 X10 X15 X14}} {
            set copy [dict replace $device name [dict get $device name].copy]
            foreach terminal {drain source} {
                dict set copy $terminal [string map $map [dict get $device $terminal]]
            }
            dict lappend netlist devices $copy
        }
    }
    errorof {ed::cell::structure [ed::cell::table $realtable] $netlist}
} -result {input stage of sky130_fd_sc_hd__dfxtp_1 is ambiguous: a_466_413# and copy_store lie equally near the constrained pins}

foreach {number cell pin edge constrained node} {
    1 dfstp_4  CLK    rise {D SET_B}   a_476_47#
    2 sdfxtp_1 CLK    rise {D SCD SCE} a_933_413#
    3 edfxtp_1 CLK    rise {D DE}      a_986_413#
    4 dlxtn_1  GATE_N rise D           a_560_47#
    5 dlclkp_2 CLK    rise GATE        a_477_413#
} {
    test cell-5.$number "structural rule on $cell" -body {
        set netlist [ed::netlist::read $kitspice sky130_fd_sc_hd__$cell]
        dict get [ed::cell::structure [ruletable $pin $edge $constrained] $netlist] node
    } -result $node
}

test cell-5.6 {transmission-gate input stages of the flip-flops} -body {
    lmap {cell constrained} {dfxtp_1 D dfstp_4 D sdfxtp_1 {D SCD SCE} edfxtp_1 {D DE}} {
        set structure [ed::cell::structure [ruletable CLK rise $constrained] [ed::netlist::read $kitspice sky130_fd_sc_hd__$cell]]
        list [dict get $structure kind] [lsort [dict get $structure devices]]
    }
} -result {{gate {X17 X4}} {gate {X2 X8}} {gate {X24 X30}} {gate {X20 X27}}}

test cell-5.7 {clocked-inverter input stages of the latch and the clock gate} -body {
    lmap {cell pin constrained} {dlxtn_1 GATE_N D dlclkp_2 CLK GATE} {
        dict get [ed::cell::structure [ruletable $pin rise $constrained] [ed::netlist::read $kitspice sky130_fd_sc_hd__$cell]] kind
    }
} -result {inverter inverter}

test cell-5.8 {the wrong active edge finds the slave side} -body {
    set structure [ed::cell::structure [ruletable CLK fall D] [ed::netlist::read $kitspice sky130_fd_sc_hd__dfxtp_1]]
    dict get $structure node
} -result a_891_413#

# ============================================================================
# Plain and extracted netlists
# ============================================================================

# dfxtp_1 with the master storage net renamed
proc movednode {} {
    set netlist [ed::netlist::read $::kitspice sky130_fd_sc_hd__dfxtp_1]
    dict set netlist devices [lmap device [dict get $netlist devices] {
        foreach terminal {drain gate source} {
            if {[dict get $device $terminal] eq "a_466_413#"} {
                dict set device $terminal moved_store
            }
        }
        set device
    }]
    return $netlist
}

test cell-7.1 {equal device counts pass} -body {
    set plain [ed::netlist::read $kitspice sky130_fd_sc_hd__dfxtp_1]
    ed::cell::counts $plain ours.spice $plain theirs.spice
} -result {}

test cell-7.2 {one device fewer on either netlist} -body {
    set plain [ed::netlist::read $kitspice sky130_fd_sc_hd__dfxtp_1]
    set short $plain
    dict set short devices [lrange [dict get $plain devices] 0 end-1]
    list [errorof {ed::cell::counts $short ours.spice $plain theirs.spice}] \
        [errorof {ed::cell::counts $plain ours.spice $short theirs.spice}]
} -result {{sky130_fd_sc_hd__dfxtp_1 has 23 devices in ours.spice and 24 in the plain netlist theirs.spice} {sky130_fd_sc_hd__dfxtp_1 has 24 devices in ours.spice and 23 in the plain netlist theirs.spice}}

test cell-7.3 {-node auto agrees on two copies of one netlist} -body {
    set plain [ed::netlist::read $kitspice sky130_fd_sc_hd__dfxtp_1]
    ed::cell::samenode [ed::cell::table $realtable] $plain $plain
} -result a_466_413#

test cell-7.4 {-node auto that differs between the netlists, in both orders} -body {
    set table [ed::cell::table $realtable]
    set plain [ed::netlist::read $kitspice sky130_fd_sc_hd__dfxtp_1]
    list [errorof {ed::cell::samenode $table $plain [movednode]}] [errorof {ed::cell::samenode $table [movednode] $plain}]
} -result {{-node auto finds a_466_413# as the master storage node of sky130_fd_sc_hd__dfxtp_1 on the extracted netlist but moved_store on the plain netlist} {-node auto finds moved_store as the master storage node of sky130_fd_sc_hd__dfxtp_1 on the extracted netlist but a_466_413# on the plain netlist}}

test cell-7.5 {-kind extracted on a netlist equal to its plain twin} -body {
    inscratch cell_twin {
        set cell [ed::cell dfxtp_1 -kind extracted -netlist $kitspice -table $realtable]
    }
    list [dict get $cell kind] [dict get $cell node] [file tail [file dirname [dict get $cell subckt]]]
} -result {extracted a_466_413# extracted}

test cell-7.6 {-kind extracted with the renamed copy fails on the plain twin's roles} -body {
    inscratch cell_twin_auto {
        errorof {ed::cell dfxtp_1 -kind extracted -netlist $renamed -table $renamedtable}
    }
} -match glob -result {role master_pd resolves to no device of sky130_fd_sc_hd__dfxtp_1: nothing matches*}

# ============================================================================
# Net roles
# ============================================================================

test cell-6.1 {net roles of dfxtp_1} -body {
    ed::cell dfxtp_1
    lsort -index 0 [ed::nodes dfxtp_1]
} -result {{a_1017_47# internal} {a_1059_315# internal} {a_193_47# clock} {a_27_47# clock} {a_381_47# input_stage} {a_466_413# master_storage} {a_561_413# internal} {a_592_47# internal} {a_634_159# internal} {a_891_413# slave_storage} {a_975_413# internal}}

test cell-6.2 {net roles of the renamed copy by full name} -body {
    inscratch cell_renamed_nodes {
        ed::cell dfxtp_1 -netlist $renamed -table $renamedtable
    }
    lsort -index 0 [lmap pair [ed::nodes sky130_fd_sc_hd__dfxtp_1] {
        expr {[lindex $pair 1] eq "internal" ? [continue] : $pair}
    }]
} -result {{a_381_47 input_stage} {clkn clock} {clkp clock} {mstore master_storage} {sstore slave_storage}}

test cell-6.3 {net roles of a cell that is not loaded} -body {
    errorof {ed::nodes dlxtn_1}
} -match glob -result {cell 'dlxtn_1' is not loaded; loaded cells: *dfxtp_1*}

# ============================================================================
# Struck node of the loaded cell
# ============================================================================

test cell-8.1 {ed::cell -node auto strikes a_466_413# on the plain netlist and the extraction} -body {
    set extracted [ed::extract::run dfxtp_1 [scratch cell_extraction]]
    set plain [ed::cell dfxtp_1 -node auto]
    inscratch cell_extracted {
        set cell [ed::cell dfxtp_1 -kind extracted -netlist $extracted -table $realtable -node auto]
    }
    list [dict get $plain node] [dict get $cell node]
} -result {a_466_413# a_466_413#}

cleanupTests
