# ----------------------------------------------------------------------------
# setu.test  SETU readings at unseen points against second simulations
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set ed::cache::dir [file join [scratch setu] cache]
set kit [ed::kit sky130A]
set netlist [ed::extract::run dfxtp_1 [file join $::testroot build tests setu extract]]
set cell [ed::cell dfxtp_1 -node auto -kind extracted -netlist $netlist]
set context [ed::contour::context $kit $cell {pushout 0.1 constraint_load 1.7e-15 settled 2e-9}]
ed::run::configure -jobs 2

# Slice of the CI table and its unseen points, one a curve
set slice [dict get [ed::lut::read [file join $::testroot tests cases setu_slice.csv]] points]
set chosen [lrange [split [string trim [ed::util::readfile [file join $::testroot tests cases setu_slice_points.txt]]] \n] 1 end]

# Second simulations
# Each point is searched again with the full bracket, where the unseen check
# of the flow starts from a narrow one around the table's value
array set direct {}
foreach item $chosen {
    lassign $item selector charge tskew
    set new [ed::sweep::sense [dict get $selector arc] [dict get $selector edge]]
    set strike [dict create charge $charge tau 90e-12 tskew $tskew diff [dict get $selector diff]]
    ed::run::task [list apply {{item arc new clock data strike} {
        set ::direct($item) [ed::contour::struck_search $::context $arc $new $clock $data $strike]
    }} $item [dict get $selector arc] $new [dict get $selector clock_slew] [dict get $selector data_slew] $strike]
}
ed::run::wait
ed::run::shutdown

# Readings of one point: as written, with the distance from the onset
# doubled, and with the onsets of the two rows swapped. A wrong reading that
# the table refuses (past a row's end or on a point without a value) comes
# back as refused.
proc readings {selector charge tskew} {
    lassign [ed::lut::grid $::slice $selector] tskews charges rows
    set onsets [ed::lut::onsets $::slice $selector]
    set table [ed::lut::value $::slice $selector $charge $tskew]
    set pair [ed::interp::alignment $charges $onsets $tskew $charge]
    if {![llength $pair]} {
        return [list $table {} {}]
    }
    lassign $pair column onset0 onset1
    set u [expr {($charge - [lindex $charges $column]) / ([lindex $charges $column+1] - [lindex $charges $column])}]
    set onset [expr {$onset0 + $u * ($onset1 - $onset0)}]
    if {[catch {ed::interp::aligned $tskews $charges $rows $onsets [expr {$onset + 2.0 * ($tskew - $onset)}] $charge} doubled]} {
        set doubled refused
    }
    if {[catch {ed::interp::aligned $tskews $charges $rows [lreverse $onsets] $tskew $charge} swapped]} {
        set swapped refused
    }
    list $table $doubled $swapped
}

proc name {selector} {
    format "%s %s %s" [dict get $selector arc] [dict get $selector edge] [dict get $selector diff]
}

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test setu-1.1 {the slice gives one unseen point on each of the eight curves} -body {
    lsort [lmap item $chosen {name [lindex $item 0]}]
} -result [lsort {{setup rise n} {setup rise p} {setup fall n} {setup fall p} {hold rise n} {hold rise p} {hold fall n} {hold fall p}}]

test setu-1.2 {each reading lies within the bound of its second simulation} -body {
    set misses {}
    foreach item $chosen {
        lassign $item selector charge tskew
        set result $direct($item)
        if {[dict get $result status] ne "ok"} {
            lappend misses "[name $selector]: [dict get $result status]"
            continue
        }
        set table [lindex [readings $selector $charge $tskew] 0]
        set ratio [ed::sweep::ratio $table [dict get $result value]]
        if {$ratio > 1.0} {
            lappend misses [format "%s: table %.2f ps, direct %.2f ps, ratio %.3f" [name $selector] \
                [expr {$table * 1e12}] [expr {[dict get $result value] * 1e12}] $ratio]
        }
    }
    set misses
} -result {}

# Caught: the wrong reading misses the second simulation or is refused
proc caught {reading value} {
    expr {$reading eq "refused" || [ed::sweep::ratio $reading $value] > 1.0}
}

# In the slice the points of the two p curves are read from the onsets and
# those of the other curves bilinear
test setu-1.3 {where the reading follows the onsets, a doubled distance and swapped onsets both miss} -body {
    set caught {}
    foreach item $chosen {
        lassign $item selector charge tskew
        lassign [readings $selector $charge $tskew] table doubled swapped
        if {$doubled eq ""} {
            continue
        }
        set value [dict get $direct($item) value]
        lappend caught [list [name $selector] [caught $doubled $value] [caught $swapped $value]]
    }
    set caught
} -result {{{hold fall p} 1 1} {{setup rise p} 1 1}}

cleanupTests
