# ----------------------------------------------------------------------------
# nohit.tcl  no-hit library of one cell on one netlist
# ----------------------------------------------------------------------------
# Run as: bin/edgestrike flows/nohit.tcl ?-cell dfxtp_1? ?-corner tt? ?-temp 25?
#         ?-kind plain? ?-netlist PATH? ?-jobs N? ?-out out? ?-measure build/measure?
#         ?-from samples/measure?
#
# Without -from the cell is characterised, and its unfiltered measurement
# library, which records the method hash of the no-hit tables, is copied to
# samples/measure/ to be committed (make nohit). With -from the committed
# library of that folder is taken instead, once its method hash matches the
# sources (make lib). Either way its classes are judged against the kit and
# the written library is cut from it.

set options [ed::util::options $argv [dict create \
    cell    dfxtp_1 \
    corner  tt \
    temp    25 \
    vdd     auto \
    kind    plain \
    netlist "" \
    jobs    0 \
    out     out \
    measure build/measure \
    from    ""] flows/nohit.tcl]
set kind [ed::util::oneof [dict get $options kind] {plain extracted} "netlist kind"]
set from [dict get $options from]

# signoff judges the classes only after the whole contour, so its absence
# is found here instead
set programs [expr {$kind eq "extracted" && [dict get $options netlist] eq "" ? {signoff magic} : {signoff}}]
ed::util::require $programs flows/nohit.tcl

set kit [ed::kit sky130A -lib combined -corner [dict get $options corner] \
    -temp [dict get $options temp] -vdd [dict get $options vdd]]

# Output names follow the kit state and the netlist kind
set stem [dict get $kit stem]
set suffix [expr {$kind eq "extracted" ? "_rcx" : ""}]
set config [expr {$kind eq "extracted" ? "signoff/edgestrike_rcx.toml" : "signoff/edgestrike.toml"}]
set name [file rootname [file tail $config]]
set out [dict get $options out]
set measureDir [file join [dict get $options measure] lib]
set libraryName edgestrike_${stem}_nohit$suffix.lib
set short [dict get $options cell]

# The extracted netlist is the project's own Magic extraction unless given,
# which signoff's reference check reads as well
set netlist [dict get $options netlist]
if {$netlist eq "" && $kind eq "extracted"} {
    set netlist [ed::extract::run $short]
}

if {$from eq ""} {
    set cellOptions [list -node auto -kind $kind]
    if {$netlist ne ""} {
        lappend cellOptions -netlist $netlist
    }
    set cell [ed::cell $short {*}$cellOptions]
    set run "make nohit (flows/nohit.tcl -cell $short -kind $kind)"
    set report [file join $out reports [dict get $cell short]_${stem}_nohit$suffix.txt]

    # The setup, hold and pulse width grids keep splitting until every probed
    # midpoint lies within 5% or 2 ps, in at most this many rounds
    set constraintRounds 8
    ed::contour [dict get $cell short] -edge rise -pushout 0.1 -jobs [dict get $options jobs] \
        -constraint_rounds $constraintRounds -run $run -report $report
    set unfiltered [ed::write_liberty $measureDir -variant nohit \
        -run "$run, unfiltered measurement library; [ed::method::line {} nohit]"]
    if {[file tail $unfiltered] ne $libraryName} {
        ed::util::fail "flows/nohit.tcl: the writer named the library [file tail $unfiltered], not $libraryName"
    }
    file mkdir [file join $::ed::root samples measure]
    file copy -force $unfiltered [file join $::ed::root samples measure $libraryName]
    puts "wrote $report"
} else {
    set run "make lib (flows/nohit.tcl -cell $short -kind $kind -from $from)"
    set committed [file join $from $libraryName]
    ed::method::check [list $committed]
    file mkdir $measureDir
    set unfiltered [file join $measureDir $libraryName]
    file copy -force $committed $unfiltered
}
puts "wrote $unfiltered"

# Measurement run
# Every class goes into the unfiltered library, which signoff compares with
# the kit; its CSV decides which cells the written library may hold.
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

set library [ed::liberty::select $unfiltered [file join $out lib $libraryName] $leave \
    "$run, written library of $libraryName"]
puts "wrote $library"
puts "wrote $classes"
puts "wrote $rowsFile"
