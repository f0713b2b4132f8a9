# ----------------------------------------------------------------------------
# setu_slice.tcl  cuts the SETU test slice from the CI table
# ----------------------------------------------------------------------------
# Run as: bin/edgestrike tests/cases/setu_slice.tcl ?-table PATH?
#
# Writes tests/cases/setu_slice.csv and tests/cases/setu_slice_points.txt.
# Each curve of the CI table gives the grid cell kept at its unseen point
# nearest to an onset among those read from the onsets (the first unseen
# point where none is), with the two charge rows of that cell and their
# onset rows.

set options [ed::util::options $argv [dict create table out/setu/dfxtp_1_tt_025C_1v80_rcx.csv] tests/cases/setu_slice.tcl]
set table [ed::lut::read [dict get $options table]]
set points [dict get $table points]
set refused [lmap point $points {expr {[dict get $point status] eq "refused" ? $point : [continue]}}]

set slice {}
set chosen {}
foreach selector [ed::sweep::selectors $points] {
    lassign [ed::lut::grid $points $selector] tskews charges
    set onsets [ed::lut::onsets $points $selector]
    set best {}
    foreach item [ed::sweep::unseen $points] {
        if {![ed::lut::on [dict get $item selector] $selector]} {
            continue
        }
        set pair [ed::interp::alignment $charges $onsets [dict get $item tskew] [dict get $item charge]]
        if {![llength $pair]} {
            set rank 1e9
        } else {
            set rank [expr {min(abs([dict get $item tskew] - [lindex $pair 1]), abs([dict get $item tskew] - [lindex $pair 2]))}]
        }
        if {![llength $best] || $rank < [lindex $best 0]} {
            set best [list $rank $item]
        }
    }
    if {![llength $best]} {
        ed::util::fail "[ed::lut::curvename $selector]: no unseen point that the table answers"
    }
    set item [lindex $best 1]
    lassign [dict get $item box] low high
    foreach point $points {
        if {[ed::lut::on $point $selector] && [dict get $point status] ne "refused"
                && ([ed::lut::same [dict get $point charge] $low] || [ed::lut::same [dict get $point charge] $high])} {
            lappend slice $point
        }
    }
    lappend chosen [list $selector [dict get $item charge] [dict get $item tskew]]
}

set header [dict merge [dict get $table header] [dict create \
    generator "tests/cases/setu_slice.tcl from [file tail [dict get $options table]]"]]
ed::lut::write [file join $::ed::root tests cases setu_slice.csv] $slice $header
set lines [list "# Unseen points of tests/cases/setu_slice.csv, one a curve, written by tests/cases/setu_slice.tcl"]
foreach item $chosen {
    lappend lines [list {*}$item]
}
ed::util::writefile [file join $::ed::root tests cases setu_slice_points.txt] [join $lines \n]\n
puts "wrote tests/cases/setu_slice.csv ([llength $slice] rows) and tests/cases/setu_slice_points.txt ([llength $chosen] points)"
