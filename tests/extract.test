# ----------------------------------------------------------------------------
# extract.test  Magic extraction of dfxtp_1, its checks and the two netlists
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require sha256

set cases [file join $::testroot tests cases]
set kit [ed::kit sky130A]
set kitspice [dict get $kit spice]
set kitlayout [file join [dict get $kit root] libs.ref sky130_fd_sc_hd mag sky130_fd_sc_hd__dfxtp_1.mag]
set rcfile [file join [dict get $kit root] libs.tech magic sky130A.magicrc]
set full sky130_fd_sc_hd__dfxtp_1
set table [file join $::testroot cells dfxtp_1.tcl]

# Runs a script with the package root in a scratch folder, so that the flow's
# build/extract and build/netlists are never written by a test.
proc inscratch {name script} {
    set saved $::ed::root
    set ::ed::root [scratch $name]
    set status [catch {uplevel 1 $script} result]
    set ::ed::root $saved
    return -code $status $result
}

# Copy of the real extraction with one text replacement
proc variant {name from to} {
    set text [ed::util::readfile $::extracted]
    if {[string first $from $text] < 0} {
        error "'$from' is not in the extraction"
    }
    return [ed::util::writefile [file join [scratch $name] $::full.spice] [string map [list $from $to] $text]]
}

# ============================================================================
# Extraction of dfxtp_1
# ============================================================================

test extract-1.1 {Magic extracts dfxtp_1 into the output folder} -body {
    set out [scratch extract_run]
    set extracted [ed::extract::run dfxtp_1 $out]
    list [expr {$extracted eq [file join $out $full.spice]}] \
        [lsort [glob -tails -directory $out *]] [lsort [glob -tails -directory [file join $out $full] *]]
} -result [list 1 [list $full $full.spice] [list $full.ext $full.log $full.mag $full.spice]]

test extract-1.2 {24 devices, the kit's port order and coupling capacitors} -body {
    set netlist [ed::netlist::read $extracted $full]
    set couplings [lmap cap [dict get $netlist caps] {
        expr {[lindex $cap 3] > 0 && [lindex $cap 1] in [dict get $netlist nets] ? $cap : [continue]}
    }]
    list [llength [dict get $netlist devices]] [dict get $netlist ports] \
        [dict get [ed::netlist::read $kitspice $full] ports] [expr {[llength $couplings] > 50}]
} -result {24 {CLK D VGND VNB VPB VPWR Q} {CLK D VGND VNB VPB VPWR Q} 1}

test extract-1.3 {sizes in microns, with junction areas and perimeters} -body {
    foreach device [dict get [ed::netlist::read $extracted $full] devices] {
        if {[dict get $device name] eq "X22"} {
            break
        }
    }
    set params [dict get $device params]
    list [dict get $device gate] [dict get $device family] [dict get $params w] [dict get $params l] \
        [lsort [dict keys $params]]
} -result {D nfet_01v8 0.42 0.15 {ad as l pd ps w}}

test extract-1.4 {a second extraction gives identical text} -body {
    set again [ed::extract::run dfxtp_1 [scratch extract_again]]
    expr {[ed::util::readfile $again] eq [ed::util::readfile $extracted]}
} -result 1

test extract-1.5 {the kit's layout is copied and left as it was} -body {
    set before [sha2::sha256 -hex -filename $kitlayout]
    set out [scratch extract_kitcopy]
    ed::extract::run dfxtp_1 $out
    set copy [file join $out $full $full.mag]
    list [expr {[sha2::sha256 -hex -filename $kitlayout] eq $before}] \
        [expr {[sha2::sha256 -hex -filename $copy] eq $before}]
} -result {1 1}

test extract-1.6 {the default output folder is build/extract under the package root} -body {
    inscratch extract_default {
        set path [ed::extract::run sky130_fd_sc_hd__dfxtp_1]
        set expected [file join $::ed::root build extract $full.spice]
    }
    list [expr {$path eq $expected}] [file isfile $path]
} -result {1 1}

# ============================================================================
# Extracted cell
# ============================================================================

test extract-2.1 {-node auto on the extraction gives the master storage node} -body {
    inscratch extract_cell {
        set cell [ed::cell dfxtp_1 -table $table -kind extracted -netlist $extracted -node auto]
        set written [file isfile [file join $::ed::root build netlists extracted $full.spice]]
    }
    list [dict get $cell kind] [dict get $cell node] [llength [dict get $cell devices]] $written
} -result {extracted a_466_413# 24 1}

test extract-2.2 {master_pd resolves to the extraction's own instance names} -body {
    inscratch extract_roles {
        set roles [dict get [ed::cell dfxtp_1 -table $table -kind extracted -netlist $extracted] roles]
    }
    list [lsort [dict get $roles master_pd]] [lsort [dict get $roles master_pu]] \
        [lmap alias {M1 M2 M3 M4} {dict get $roles $alias}]
} -result {{X20 X22 X8} {X20 X5 X8} {X5 X8 X20 X22}}

test extract-2.3 {the D-input nfet is X21 on the plain netlist and X22 on the extraction} -body {
    inscratch extract_plain_m4 {
        set plain [dict get [ed::cell dfxtp_1 -table $table] roles M4]
        set ours [dict get [ed::cell dfxtp_1 -table $table -kind extracted -netlist $extracted] roles M4]
    }
    list $plain $ours
} -result {X21 X22}

test extract-2.4 {a device line missing from the extraction} -body {
    inscratch extract_short {
        errorof {ed::cell dfxtp_1 -table $table -kind extracted -netlist [file join $cases extract_dfxtp_1_short.spice]}
    }
} -match glob -result {sky130_fd_sc_hd__dfxtp_1 has 23 devices in */extract_dfxtp_1_short.spice and 24 in the plain netlist */sky130_fd_sc_hd.spice}

test extract-2.5 {an extra finger on the D-input nfet changes the count of master_pd} -body {
    set line [lindex [regexp -inline -line {^X22 .*$} [ed::util::readfile $extracted]] 0]
    set path [variant extract_finger $line "$line\nX24[string range $line 3 end]"]
    inscratch extract_finger_cell {
        errorof {ed::cell dfxtp_1 -table $table -kind extracted -netlist $path}
    }
} -result {role master_pd resolves to 4 devices on sky130_fd_sc_hd__dfxtp_1 (X22 X24 X20 X8) and 3 on the other netlist (X21 X17 X4)}

test extract-2.6 {the D-input nfet missing from the extraction} -body {
    set line [lindex [regexp -inline -line {^X22 .*$} [ed::util::readfile $extracted]] 0]
    set path [variant extract_nofinger "$line\n" ""]
    inscratch extract_nofinger_cell {
        errorof {ed::cell dfxtp_1 -table $table -kind extracted -netlist $path}
    }
} -match glob -result {role master_pd resolves to no device of sky130_fd_sc_hd__dfxtp_1: nothing matches {gate D *family nfet_01v8}}

# ============================================================================
# Layouts Magic cannot read
# ============================================================================

test extract-3.1 {a garbled layout stops with Magic's complaint and the layout} -body {
    errorof {ed::extract::run dfxtp_1 [scratch extract_garbled] [file join $cases extract_garbled.mag]}
} -match glob -result {Magic cannot read layout */tests/cases/extract_garbled.mag: First line in file must be "magic"; instead saw: edgestrike extraction case* (log */extract_garbled/sky130_fd_sc_hd__dfxtp_1/sky130_fd_sc_hd__dfxtp_1.log)}

test extract-3.2 {a truncated copy of the kit's layout} -body {
    set folder [scratch extract_truncated]
    set layout [file join $folder truncated.mag]
    ed::util::writefile $layout [string range [ed::util::readfile $kitlayout] 0 2999]
    errorof {ed::extract::run dfxtp_1 [file join $folder out] $layout}
} -match glob -result {Magic cannot read layout */truncated.mag: File sky130_fd_sc_hd__dfxtp_1 contained format error (log *)}

test extract-3.3 {an empty layout file} -body {
    set folder [scratch extract_emptymag]
    set layout [ed::util::writefile [file join $folder empty.mag] ""]
    errorof {ed::extract::run dfxtp_1 [file join $folder out] $layout}
} -match glob -result {Magic cannot read layout */empty.mag: File sky130_fd_sc_hd__dfxtp_1 contained format error (log *)}

test extract-3.4 {a failed extraction keeps the previous netlist} -body {
    set out [scratch extract_keep]
    set path [ed::extract::run dfxtp_1 $out]
    set before [ed::util::readfile $path]
    set message [errorof {ed::extract::run dfxtp_1 $out [file join $cases extract_garbled.mag]}]
    list [string match {Magic cannot read layout *} $message] [expr {[ed::util::readfile $path] eq $before}]
} -result {1 1}

test extract-3.5 {a layout that does not exist} -body {
    errorof {ed::extract::run dfxtp_1 [scratch extract_nolayout] [file join $cases extract_no_such.mag]}
} -match glob -result {layout */tests/cases/extract_no_such.mag of sky130_fd_sc_hd__dfxtp_1 does not exist}

test extract-3.6 {a cell without a layout in the kit} -body {
    errorof {ed::extract::run dfxtp_9 [scratch extract_nocell]}
} -match glob -result {layout */sky130_fd_sc_hd/mag/sky130_fd_sc_hd__dfxtp_9.mag of sky130_fd_sc_hd__dfxtp_9 does not exist}

test extract-3.7 {magic missing from PATH} -body {
    set saved $::env(PATH)
    set ::env(PATH) [scratch extract_nomagic]
    set message [errorof {ed::extract::run dfxtp_1 [scratch extract_nomagic_out]}]
    set ::env(PATH) $saved
    set message
} -result {magic is not on PATH; it is needed to extract sky130_fd_sc_hd__dfxtp_1}

test extract-3.8 {a Magic run that exits with an error} -body {
    set bin [scratch extract_failing]
    ed::util::writefile [file join $bin magic] "#!/bin/sh\necho 'edgestrike: layout copy refused' >&2\nexit 1\n"
    file attributes [file join $bin magic] -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) $bin:$saved
    set message [errorof {ed::extract::run dfxtp_1 [scratch extract_failing_out]}]
    set ::env(PATH) $saved
    set message
} -match glob -result {Magic failed to extract sky130_fd_sc_hd__dfxtp_1: layout copy refused (log */sky130_fd_sc_hd__dfxtp_1.log)}

test extract-3.9 {the Magic script alone without its cell} -body {
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rcfile [file join $::testroot magic extract.tcl] < /dev/null 2>@1
    } output]
    list $status [lsearch -inline -glob [split $output \n] edgestrike:*]
} -result {1 {edgestrike: EDGESTRIKE_CELL is not set}}

test extract-3.10 {no kit loaded} -body {
    set saved [ed::util::state kit]
    dict unset ::ed::session kit
    set message [errorof {ed::extract::run dfxtp_1 [scratch extract_nokit]}]
    ed::util::setstate kit $saved
    set message
} -result {no kit loaded; run ed::kit first}

# ============================================================================
# Checks on files
# ============================================================================

test extract-4.1 {a clean log passes} -body {
    ed::extract::complaints [file join [file dirname $extracted] $full $full.log] $kitlayout
} -result {}

test extract-4.2 {a log that reports a new cell} -body {
    set log [ed::util::writefile [file join [scratch extract_newcell] magic.log] "Loading\nCreating new cell\n"]
    errorof {ed::extract::complaints $log /layouts/a.mag}
} -match glob -result {Magic cannot read layout /layouts/a.mag: Creating new cell (log */magic.log)}

test extract-4.3 {a log that cannot be read} -body {
    errorof {ed::extract::complaints [file join $cases extract_no_such.log] /layouts/a.mag}
} -match glob -result {Magic log */extract_no_such.log cannot be read}

test extract-4.4 {the extraction passes its own check} -body {
    dict get [ed::extract::check $extracted dfxtp_1 $kitspice] ports
} -result {CLK D VGND VNB VPB VPWR Q}

test extract-4.5 {no netlist written} -body {
    errorof {ed::extract::check [file join $cases extract_no_such.spice] dfxtp_1 $kitspice /layouts/a.mag}
} -match glob -result {Magic wrote no netlist for sky130_fd_sc_hd__dfxtp_1 from layout /layouts/a.mag (*/extract_no_such.spice is missing)}

test extract-4.6 {an empty netlist} -body {
    set path [ed::util::writefile [file join [scratch extract_emptyspice] $full.spice] "\n"]
    errorof {ed::extract::check $path dfxtp_1 $kitspice /layouts/a.mag}
} -match glob -result {Magic wrote no netlist for sky130_fd_sc_hd__dfxtp_1 from layout /layouts/a.mag (*/sky130_fd_sc_hd__dfxtp_1.spice is empty)}

test extract-4.7 {an extraction with no devices} -body {
    errorof {ed::extract::check [file join $cases extract_nodevices.spice] dfxtp_1 $kitspice}
} -match glob -result {extraction of sky130_fd_sc_hd__dfxtp_1 has no devices (*/extract_nodevices.spice)}

test extract-4.8 {a port missing} -body {
    errorof {ed::extract::check [file join $cases extract_dfxtp_1_noport.spice] dfxtp_1 $kitspice}
} -match glob -result {ports of sky130_fd_sc_hd__dfxtp_1 in */extract_dfxtp_1_noport.spice differ from the kit netlist: missing VPB}

test extract-4.9 {an extra port} -body {
    set path [variant extract_extraport "VPWR Q\n" "VPWR Q VSUBS\n"]
    errorof {ed::extract::check $path dfxtp_1 $kitspice}
} -match glob -result {ports of sky130_fd_sc_hd__dfxtp_1 in * differ from the kit netlist: extra VSUBS}

test extract-4.10 {a port missing and another extra} -body {
    set path [variant extract_swapport " VPB VPWR Q\n" " VSUBS VPWR Q\n"]
    errorof {ed::extract::check $path dfxtp_1 $kitspice}
} -match glob -result {ports of sky130_fd_sc_hd__dfxtp_1 in * differ from the kit netlist: missing VPB; extra VSUBS}

test extract-4.11 {ports in another order} -body {
    set path [variant extract_portorder " CLK D VGND" " D CLK VGND"]
    errorof {ed::extract::check $path dfxtp_1 $kitspice}
} -match glob -result {ports of sky130_fd_sc_hd__dfxtp_1 in * are in the order D CLK VGND VNB VPB VPWR Q, the kit netlist has CLK D VGND VNB VPB VPWR Q}

test extract-4.12 {an extraction of another cell} -body {
    errorof {ed::extract::check $extracted dfxtp_2 $kitspice}
} -match glob -result {subckt sky130_fd_sc_hd__dfxtp_2 is not in */sky130_fd_sc_hd__dfxtp_1.spice}

# ============================================================================
# Capacitor order
# ============================================================================

test extract-5.1 {capacitors in either order give the same text} -body {
    set one "* title\n.subckt cell A B\nX0 A B VGND VNB nfet w=1 l=1\nC0 a b 1f\nC1 b c 2f\n.ends"
    set two "* title\n.subckt cell A B\nX0 A B VGND VNB nfet w=1 l=1\nC0 c b 2f\nC1 a b 1f\n.ends"
    list [ed::extract::canonical $one] [expr {[ed::extract::canonical $one] eq [ed::extract::canonical $two]}]
} -result [list "* title\n.subckt cell A B\nX0 A B VGND VNB nfet w=1 l=1\nC0 a b 1f\nC1 b c 2f\n.ends" 1]

# Capacitors of a netlist without their names, each pair of nets in order
proc capset {netlist} {
    lsort [lmap cap [dict get $netlist caps] {
        list {*}[lsort [lrange $cap 1 2]] [lindex $cap 3]
    }]
}

test extract-5.2 {the canonical extraction keeps every device and capacitor} -body {
    set raw [ed::netlist::read [file join [file dirname $extracted] $full $full.spice] $full]
    set ours [ed::netlist::read $extracted $full]
    list [expr {[dict get $raw devices] eq [dict get $ours devices]}] \
        [expr {[capset $raw] eq [capset $ours]}]
} -result {1 1}

test extract-5.3 {program lookup follows PATH} -body {
    set bin [scratch extract_lookup]
    ed::util::writefile [file join $bin tool] "#!/bin/sh\n"
    file attributes [file join $bin tool] -permissions 0755
    ed::util::writefile [file join $bin plain] "text\n"
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent:$bin
    set found [list [ed::util::program tool] [ed::util::program plain]]
    set ::env(PATH) $saved
    list [expr {[lindex $found 0] eq [file join $bin tool]}] [lindex $found 1]
} -result {1 {}}

cleanupTests
