# ----------------------------------------------------------------------------
# commands.test  the command list of the specification, typed in order
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

# The default cache is kept, so that a run of make nohit on this machine
# answers most of the contour, whose slews and loads are on the kit's axes
set out [scratch commands]
ed::kit sky130A
set axes [ed::kit::axes [ed::util::state kit] dfxtp_1]
set slews [lrange [dict get $axes delay index_1] 0 1]
set loads [lrange [dict get $axes delay index_2] 0 1]
set clockSlews [lrange [dict get $axes constraint index_1] 0 1]
set dataSlews [lrange [dict get $axes constraint index_2] 0 1]
set ::ed::session [dict create]

# The list as section 2 of the specification gives it, with outputs under
# build/ and the contour cut to two slews and loads without refinement
set commands [list \
    {ed::kit sky130A -lib combined -corner tt -temp 25 -vdd auto} \
    {ed::cell sky130_fd_sc_hd__dfxtp_1 -node auto} \
    {ed::nodes dfxtp_1} \
    {ed::strike -shape freeman -tau 90p -q {0 5f 10f 20f} -tskew {-200p 400p 10p} -diff n} \
    [list ed::contour dfxtp_1 -edge rise -pushout 0.1 -slew $slews -load $loads \
        -clock_slew $clockSlews -data_slew $dataSlews -rounds 0 -constraint_rounds 0 -jobs 2] \
    {ed::sweep_device nfet_01v8 -from-cell dfxtp_1 -inst master_pd} \
    {ed::fit shichman -vds linear} \
    {ed::predict dfxtp_1 -tskew 50p -q 10f} \
    {ed::resize dfxtp_1 -scale {M1 1.32}} \
    [list ed::write_lut [file join $out setu]] \
    [list ed::write_liberty [file join $out lib] -variant nohit] \
    [list ed::write_liberty [file join $out lib] -variant worst_q=10f]]

# Each command runs whatever the one before it did. A part not built yet
# gives its row of signoff/pending; any other error stops the list.
set outcomes {}
set stopped ""
foreach command $commands {
    if {[catch {uplevel #0 $command} message options]} {
        if {[lindex [dict get $options -errorcode] 1] eq "UNBUILT" && [regexp {\(signoff/pending, (\S+)\)} $message -> row]} {
            lappend outcomes $row
            continue
        }
        set stopped "[lindex $command 0]: $message"
        break
    }
    lappend outcomes ok
}
ed::run::shutdown

test commands-1 {the list runs to its end and stops only at the parts listed as not built} -body {
    list $stopped $outcomes
} -result {{} {ok ok ok ok ok ok ok ok ok scope:cmd:contour_hit ok scope:cmd:contour_hit}}

test commands-2 {each part not built stands in signoff/pending} -body {
    set pending [ed::util::readfile [file join $::testroot signoff pending]]
    lmap row {scope:cmd:contour_hit} {
        regexp -line "^$row\\s" $pending
    }
} -result {1}

test commands-3 {the prediction took the strike's n diffusion and fitted master_pu for it} -body {
    set fits [ed::util::state fits]
    list [lsort [dict keys $fits]] [dict get $fits master_pu cell] \
        [dict exists [ed::util::state cnode] sky130_fd_sc_hd__dfxtp_1]
} -result {{master_pd master_pu} dfxtp_1 1}

test commands-4 {the library holds the contour of two slews and two loads} -body {
    set text [ed::util::readfile [file join $out lib edgestrike_tt_025C_1v80_nohit.lib]]
    list [regexp {cell\s*\(\s*"?sky130_fd_sc_hd__dfxtp_1"?\s*\)} $text] [expr {[dict get $::ed::session results sky130_fd_sc_hd__dfxtp_1 delay CLK Q index_1] eq $slews}]
} -result {1 1}

cleanupTests
