# ----------------------------------------------------------------------------
# kitpoints.tcl  dfxtp_1 push-out at the kit's constraint values
# ----------------------------------------------------------------------------
# Run as: bin/edgestrike flows/kitpoints.tcl ?-kind extracted? ?-jobs N?
# after make lib, whose measurement run of that kind leaves the
# models/reference.tt.csv that gives the kit's value at each entry.
#
# One transient at each constraint entry places the data edge at the kit's
# setup or hold, and reports the delay against the settled reference. A ratio
# above 1.1, or no capture at all, means the kit's value fails the 10%
# criterion on this netlist and these models.

set options [ed::util::options $argv [dict create kind extracted jobs 0 out out] flows/kitpoints.tcl]
set kind [ed::util::oneof [dict get $options kind] {plain extracted} "netlist kind"]
set kit [ed::kit sky130A -lib combined -corner tt -temp 25 -vdd auto]
set suffix [expr {$kind eq "extracted" ? "_rcx" : ""}]
set name edgestrike$suffix
set csv [file join $::ed::root build signoff $name-measure models reference.tt.csv]
set library [file join $::ed::root build measure lib edgestrike_[dict get $kit stem]_nohit$suffix.lib]

set cellOptions [list -node auto -kind $kind]
if {$kind eq "extracted"} {
    lappend cellOptions -netlist [ed::extract::run dfxtp_1]
}
set cell [ed::cell dfxtp_1 {*}$cellOptions]
set run "bin/edgestrike flows/kitpoints.tcl -kind $kind"
set context [ed::contour::start dfxtp_1 -pushout 0.1 -jobs [dict get $options jobs] -run $run]

# Entries of the library and the kit's value at each
set tables [dict get [ed::liberty::tables $library] [dict get $cell name] D]
set entries {}
foreach row [ed::classes::read $csv] {
    lassign [lmap key {timing_type table index own_ps kit_ps} {dict get $row $key}] timing_type table index own_ps kit_ps
    if {$timing_type ni {setup_rising hold_rising}} {
        continue
    }
    lassign $index i j
    set grid [dict get $tables $timing_type $table]
    set clockSlew [expr {[lindex [dict get $grid index_1] $i] * 1e-9}]
    set dataSlew  [expr {[lindex [dict get $grid index_2] $j] * 1e-9}]

    # rise_constraint is the data pin rising: setup captures 1, hold keeps 0
    set type [expr {$timing_type eq "setup_rising" ? "setup" : "hold"}]
    set rising [expr {$table eq "rise_constraint"}]
    set new [expr {$type eq "setup" ? $rising : !$rising}]
    lappend entries [list $type $table $i $j $new $clockSlew $dataSlew [expr {$kit_ps * 1e-12}] $own_ps $kit_ps]
}
if {![llength $entries]} {
    ed::util::fail "$csv holds no setup or hold entry"
}

proc at_kit {context key type new clockSlew dataSlew offset} {
    set bench [ed::contour::prepare $context $type $new $clockSlew $dataSlew]
    set reference [dict get $bench reference]
    set measures [ed::contour::point_delay $context $bench $offset]
    set ratio none
    if {[dict get $measures delay] ne "failed"
            && [ed::search::level [dict get $measures qend] [dict get $context vdd]] eq $new} {
        set ratio [expr {[dict get $measures delay] / $reference}]
    }
    set ::found($key) $ratio
}

foreach entry $entries {
    lassign $entry type table i j new clockSlew dataSlew offset
    ed::run::task [list ed::progress::job 0 2 [list at_kit $context [list $type $table $i $j] $type $new $clockSlew $dataSlew $offset]]
}
try {
    ed::run::wait
} finally {
    ed::run::shutdown
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
set within 0
set over 0
set none 0
set rows {}
foreach entry $entries {
    lassign $entry type table i j new clockSlew dataSlew offset own kitValue
    set ratio $found([list $type $table $i $j])
    if {$ratio eq "none"} {
        incr none
        set shown "no capture"
    } else {
        incr [expr {$ratio <= 1.1 ? "within" : "over"}]
        set shown [format %.3f $ratio]
    }
    lappend rows [format "%-6s %-16s %8.3f %8.3f %9.1f %9.1f  %s" $type $table \
        [expr {$clockSlew * 1e9}] [expr {$dataSlew * 1e9}] $kitValue $own $shown]
}

set lines {}
lappend lines "edgestrike study: dfxtp_1 at the kit's setup and hold values"
lappend lines ""
lappend lines "Run:        $run"
lappend lines "Kit:        [dict get $kit name] [dict get $kit corner], [dict get $kit temp] C, [dict get $kit vdd] V ([dict get $kit lib] models)"
lappend lines "Netlist:    $kind ([file tail [dict get $cell netlist]])"
lappend lines "Kit values: [file join build signoff $name-measure models reference.tt.csv], from the measurement run of make lib"
lappend lines "Criterion:  [ed::search::criterion 0.1]"
lappend lines ""
lappend lines "Delay with the data edge at the kit's value, over the settled reference (slews in ns, times in ps)"
lappend lines [format "%-6s %-16s %8s %8s %9s %9s  %s" type table clock data kit own "delay ratio"]
lappend lines {*}$rows
lappend lines ""
lappend lines "Entries: [llength $entries]; the kit's value meets the criterion at $within, needs more than 10% push-out at $over, and captures no new value at $none."
lappend lines ""
lappend lines "Generated by flows/kitpoints.tcl."

set report [file join [dict get $options out] reports kitpoints_[dict get $kit stem]$suffix.txt]
ed::util::writefile $report [join $lines \n]\n
puts [join $lines \n]
puts "wrote $report"
