# ----------------------------------------------------------------------------
# nohit.tcl  no-hit library of one cell on one netlist
# ----------------------------------------------------------------------------
# Run as: bin/edgestrike flows/nohit.tcl ?-cell dfxtp_1? ?-corner tt? ?-temp 25?
#         ?-kind plain? ?-netlist PATH? ?-jobs N? ?-out out? ?-measure build/measure?

set options [ed::util::options $argv [dict create \
    cell    dfxtp_1 \
    corner  tt \
    temp    25 \
    vdd     auto \
    kind    plain \
    netlist "" \
    jobs    0 \
    out     out \
    measure build/measure] flows/nohit.tcl]

# signoff judges the classes only after the whole contour, so its absence
# is found here instead
set programs [expr {[dict get $options kind] eq "extracted" && [dict get $options netlist] eq "" ? {signoff magic} : {signoff}}]
ed::util::require $programs flows/nohit.tcl

set kit [ed::kit sky130A -lib combined -corner [dict get $options corner] \
    -temp [dict get $options temp] -vdd [dict get $options vdd]]

# The extracted netlist is the project's own Magic extraction unless given
set cellOptions [list -node auto -kind [dict get $options kind]]
set netlist [dict get $options netlist]
if {$netlist eq "" && [dict get $options kind] eq "extracted"} {
    set netlist [ed::extract::run [dict get $options cell]]
}
if {$netlist ne ""} {
    lappend cellOptions -netlist $netlist
}
set cell [ed::cell [dict get $options cell] {*}$cellOptions]
set kind [dict get $cell kind]

# Output names follow the kit state and the netlist kind
set stem [dict get $kit stem]
set suffix [expr {$kind eq "extracted" ? "_rcx" : ""}]
set config [expr {$kind eq "extracted" ? "signoff/edgestrike_rcx.toml" : "signoff/edgestrike.toml"}]
set name [file rootname [file tail $config]]
set run "make lib (flows/nohit.tcl -cell [dict get $options cell] -kind $kind)"
set out [dict get $options out]
set report [file join $out reports [dict get $cell short]_${stem}_nohit$suffix.txt]

ed::contour [dict get $cell short] -edge rise -pushout 0.1 -jobs [dict get $options jobs] \
    -run $run -report $report

# Measurement run
# Every class goes into the unfiltered library, which signoff compares with
# the kit; its CSV decides which cells the written library may hold.
set measureDir [file join [dict get $options measure] lib]
set unfiltered [ed::write_liberty $measureDir -variant nohit -run "$run, unfiltered measurement library"]
puts "wrote $unfiltered"
set csv [ed::classes::reference $config $measureDir [dict get $kit corner] [dict get $options jobs]]
set source "[string map [list $::ed::root/ {}] $csv] of signoff run $config -D libset=measure -D libdir=$measureDir --only reference"
set referenceRows [ed::classes::read $csv]
set bound [ed::classes::bound $config $kind]
set judged [ed::classes::judge [ed::classes::measure $referenceRows] [ed::classes::held $unfiltered] $bound]

# Class report and pending rows of left-out cells
set classes [file join $out reports classes_${stem}_nohit$suffix.txt]
ed::util::writefile $classes [ed::classes::report $judged $kind [dict get $kit corner] $bound $run $source $referenceRows]
set leave {}
set rows {}
dict for {full entry} $judged {
    if {![dict get $entry written]} {
        set worst [dict get $entry worst]
        dict set leave $full [format "its class %s misses the %s%% bound at %.1f%%; see %s" \
            [ed::classes::label $worst] [dict get $entry classes $worst bound] \
            [dict get $entry classes $worst median] [file tail $classes]]
        lappend rows [ed::classes::row $name-written [dict get $kit corner] $full $entry $run]
    }
}
set rowsFile [file join [dict get $options measure] $name.rows]
ed::util::writefile $rowsFile [expr {[llength $rows] ? "[join $rows \n]\n" : ""}]

set library [ed::write_liberty [file join $out lib] -variant nohit -run $run -leave $leave]
puts "wrote $library"
puts "wrote $report"
puts "wrote $classes"
puts "wrote $rowsFile"
