# ----------------------------------------------------------------------------
# resize.test  resized copies, model bins and refusals
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] setup.tcl]

set kit [ed::kit sky130A]
set kitspice [dict get $kit spice]
set full sky130_fd_sc_hd__dfxtp_1
set ::ed::resize::dir [scratch resize]
set extracted [ed::extract::run dfxtp_1 [scratch resize_extract]]
set library [ed::resize::library $kit]

# Devices by instance name
proc devices {netlist} {
    set result [dict create]
    foreach device [dict get $netlist devices] {
        dict set result [dict get $device name] $device
    }
    return $result
}

proc number {device key} {
    ed::util::value [dict get $device params $key]
}

# Compares a written copy with its original. Returns the lines that differ
# outside the resized devices and, for each resized device, whether each of
# w, ad and as moved by its factor to within 1e-12, and the parameters and
# terminals that moved although they should not.
proc readback {path name original originalname factors} {
    set old [ed::netlist::read $original $originalname]
    set new [ed::netlist::read $path $name]
    set oldlines [split [dict get $old text] \n]
    set newlines [split [dict get $new text] \n]
    set olddevices [devices $old]
    set newdevices [devices $new]

    set skipped {}
    dict for {instance factor} $factors {
        lappend skipped {*}[split [dict get $newdevices $instance line] \n]
    }
    set differ {}
    if {[llength $oldlines] != [llength $newlines]} {
        lappend differ "[llength $oldlines] lines against [llength $newlines]"
    }
    foreach oldline [lrange $oldlines 1 end] newline [lrange $newlines 1 end] {
        if {$newline in $skipped} {
            continue
        }
        if {$oldline ne $newline} {
            lappend differ $newline
        }
    }
    if {[string map [list $name $originalname] [lindex $newlines 0]] ne [lindex $oldlines 0]} {
        lappend differ [lindex $newlines 0]
    }

    set ratios {}
    dict for {instance factor} $factors {
        set before [dict get $olddevices $instance]
        set after [dict get $newdevices $instance]
        set held {}
        foreach key {w ad as} {
            if {[dict exists $before params $key]} {
                lappend held $key [expr {abs([number $after $key] / [number $before $key] / $factor - 1) < 1e-12}]
            }
        }
        set moved {}
        dict for {key value} [dict get $before params] {
            if {$key ni {w ad as pd ps} && [dict get $after params $key] ne $value} {
                lappend moved $key
            }
        }
        foreach key {drain gate source bulk model} {
            if {[dict get $before $key] ne [dict get $after $key]} {
                lappend moved $key
            }
        }
        lappend ratios $instance $held $moved
    }
    list $differ $ratios
}

# ============================================================================
# Written copies
# ============================================================================

test resize-1.1 {M1 by 1.32 on the kit netlist names the copy and its device} -body {
    ed::cell dfxtp_1
    set result [ed::resize dfxtp_1 -scale {M1 1.32}]
    list [dict get $result name] [file tail [dict get $result netlist]] \
        [expr {[file dirname [dict get $result netlist]] eq $::ed::resize::dir}] [dict get $result devices]
} -result {sky130_fd_sc_hd__dfxtp_1_M1x1p32 sky130_fd_sc_hd__dfxtp_1_M1x1p32.spice 1 {X5 1.32}}

test resize-1.2 {the kit copy holds W to the factor and every other line to the original} -body {
    ed::cell dfxtp_1
    set result [ed::resize dfxtp_1 -scale {M1 1.32 M4 1.5}]
    set new [devices [ed::netlist::read [dict get $result netlist] [dict get $result name]]]
    list [readback [dict get $result netlist] [dict get $result name] $kitspice $full [dict get $result devices]] \
        [dict get $new X5 params w] [dict get $new X21 params w]
} -result {{{} {X5 {w 1} {} X21 {w 1} {}}} 554400u 630000u}

test resize-1.3 {a role resizes each of its devices} -body {
    ed::cell dfxtp_1
    set result [ed::resize dfxtp_1 -scale {master_pd 1.1}]
    list [dict get $result name] [dict get $result devices] \
        [lindex [readback [dict get $result netlist] [dict get $result name] $kitspice $full [dict get $result devices]] 0]
} -result {sky130_fd_sc_hd__dfxtp_1_master_pdx1p1 {X21 1.1 X17 1.1 X4 1.1} {}}

test resize-1.4 {the extracted copy holds W and junction areas to the factor and every other line to the original} -body {
    ed::cell dfxtp_1 -kind extracted -netlist $extracted
    set result [ed::resize dfxtp_1 -scale {M3 1.1 M4 1.2}]
    list [dict get $result devices] \
        [readback [dict get $result netlist] [dict get $result name] $extracted $full [dict get $result devices]]
} -result {{X20 1.1 X22 1.2} {{} {X20 {w 1 ad 1 as 1} {} X22 {w 1 ad 1 as 1} {}}}}

test resize-1.5 {perimeters gain 2(f-1)W} -body {
    ed::cell dfxtp_1 -kind extracted -netlist $extracted
    set result [ed::resize dfxtp_1 -scale {M3 1.1 M4 1.2}]
    set old [devices [ed::netlist::read $extracted $full]]
    set new [devices [ed::netlist::read [dict get $result netlist] [dict get $result name]]]
    set gains {}
    dict for {instance factor} [dict get $result devices] {
        set width [number [dict get $old $instance] w]
        foreach key {pd ps} {
            set gain [expr {[number [dict get $new $instance] $key] - [number [dict get $old $instance] $key]}]
            lappend gains [expr {abs($gain - 2 * ($factor - 1) * $width) < 1e-9}]
        }
    }
    set gains
} -result {1 1 1 1}

test resize-1.6 {the copy is never written with m=} -body {
    ed::cell dfxtp_1
    set result [ed::resize dfxtp_1 -scale {M1 1.32}]
    regexp -nocase {\sm\s*=} [ed::util::readfile [dict get $result netlist]]
} -result 0

test resize-1.7 {the name follows the factor's value, not its spelling} -body {
    ed::cell dfxtp_1
    list [dict get [ed::resize dfxtp_1 -scale {M1 1.320}] name] [dict get [ed::resize dfxtp_1 -scale {M2 2}] name] \
        [ed::resize::name $full {M1 1.32 M3 0.95}]
} -result {sky130_fd_sc_hd__dfxtp_1_M1x1p32 sky130_fd_sc_hd__dfxtp_1_M2x2 sky130_fd_sc_hd__dfxtp_1_M1x1p32_M3x0p95}

# ============================================================================
# Loading a copy
# ============================================================================

test resize-2.1 {the copy loads under its new name with the original role table} -body {
    set original [ed::cell dfxtp_1]
    set result [ed::resize dfxtp_1 -scale {M1 1.32}]
    set copy [ed::cell [dict get $result name]]
    list [dict get $copy name] [dict get $copy short] [expr {[dict get $copy netlist] eq [dict get $result netlist]}] \
        [expr {[dict get $copy table] eq [dict get $original table]}] \
        [expr {[dict get $copy roles] eq [dict get $original roles]}] [dict get $copy node]
} -result {sky130_fd_sc_hd__dfxtp_1_M1x1p32 dfxtp_1_M1x1p32 1 1 1 a_466_413#}

test resize-2.2 {the extracted copy loads with -kind extracted against the plain original} -body {
    set original [ed::cell dfxtp_1 -kind extracted -netlist $extracted]
    set result [ed::resize dfxtp_1 -scale {M4 1.2}]
    set copy [ed::cell [dict get $result name] -kind extracted -netlist [dict get $result netlist]]
    list [dict get $copy kind] [dict get $copy roles M4] \
        [expr {[dict get $copy table] eq [dict get $original table]}] [dict get $copy node]
} -result {extracted X22 1 a_466_413#}

test resize-2.3 {a loaded copy can be resized again} -body {
    ed::cell dfxtp_1
    set first [ed::resize dfxtp_1 -scale {M1 1.32}]
    ed::cell [dict get $first name]
    set second [ed::resize [dict get $first name] -scale {M4 1.5}]
    list [dict get $second name] [ed::resize::origin dfxtp_1_M1x1p32_M4x1p5] \
        [dict get [ed::cell [dict get $second name]] roles M4]
} -result {sky130_fd_sc_hd__dfxtp_1_M1x1p32_M4x1p5 dfxtp_1 X21}

test resize-2.4 {a name with an unknown role is no copy} -body {
    list [ed::resize::origin dfxtp_1_M9x1p32] [ed::resize::origin dfxtp_1] [errorof {ed::cell dfxtp_1_M9x1p32}]
} -result {{} {} {unknown cell 'dfxtp_1_M9x1p32'; cells with role tables: dfxtp_1}}

# ============================================================================
# Model bins
# ============================================================================

test resize-3.1 {bins at L 0.15 um as read from the kit's tt models} -body {
    set result {}
    foreach model {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__special_nfet_01v8} {
        lassign [ed::resize::bins $library $model] base cards
        set widths {}
        foreach {card limits} $cards {
            lassign $limits lmin lmax wmin wmax
            if {$lmin <= 0.15e-6 * (1 + 1e-9) && $lmax >= 0.15e-6} {
                lappend widths [ed::resize::microns $wmin] [ed::resize::microns $wmax]
            }
        }
        lappend result $base [tcl::mathfunc::min {*}$widths] [tcl::mathfunc::max {*}$widths]
    }
    set result
} -result {nshort_model 0.42 1010 phighvt_model 0.42 1010 sky130_fd_pr__special_nfet_01v8__model 0.36 0.42}

test resize-3.2 {M3 by 1.32 is refused on special_nfet_01v8} -body {
    ed::cell dfxtp_1
    errorof {ed::resize dfxtp_1 -scale {M3 1.32}}
} -result {ed::resize: W 0.4752 um of X17 (sky130_fd_pr__special_nfet_01v8, M3 x1.32) is above wmax 0.42 um of model sky130_fd_pr__special_nfet_01v8__model at L 0.15 um}

test resize-3.3 {special_nfet_01v8 W just inside and just past 0.36 and 0.42 um} -body {
    ed::cell dfxtp_1
    lmap factor {1 0.9999 1.1666 1.1667} {
        errorof [list ed::resize dfxtp_1 -scale [list M3 $factor]]
    }
} -result {{} {ed::resize: W 0.359964 um of X17 (sky130_fd_pr__special_nfet_01v8, M3 x0.9999) is below wmin 0.36 um of model sky130_fd_pr__special_nfet_01v8__model at L 0.15 um} {} {ed::resize: W 0.420012 um of X17 (sky130_fd_pr__special_nfet_01v8, M3 x1.1667) is above wmax 0.42 um of model sky130_fd_pr__special_nfet_01v8__model at L 0.15 um}}

test resize-3.4 {nfet_01v8 W just inside and just past 0.42 and 1010 um} -body {
    ed::cell dfxtp_1
    lmap factor {1 0.9999 2404.7 2404.8} {
        errorof [list ed::resize dfxtp_1 -scale [list M4 $factor]]
    }
} -result {{} {ed::resize: W 0.419958 um of X21 (sky130_fd_pr__nfet_01v8, M4 x0.9999) is below wmin 0.42 um of model nshort_model at L 0.15 um} {} {ed::resize: W 1010.02 um of X21 (sky130_fd_pr__nfet_01v8, M4 x2404.8) is above wmax 1010 um of model nshort_model at L 0.15 um}}

test resize-3.5 {pfet_01v8_hvt W just inside and just past 0.42 and 1010 um} -body {
    ed::cell dfxtp_1
    lmap factor {1 0.9999 2404.7 2404.8} {
        errorof [list ed::resize dfxtp_1 -scale [list M1 $factor]]
    }
} -result {{} {ed::resize: W 0.419958 um of X5 (sky130_fd_pr__pfet_01v8_hvt, M1 x0.9999) is below wmin 0.42 um of model phighvt_model at L 0.15 um} {} {ed::resize: W 1010.02 um of X5 (sky130_fd_pr__pfet_01v8_hvt, M1 x2404.8) is above wmax 1010 um of model phighvt_model at L 0.15 um}}

test resize-3.6 {L just inside and just past the bins of each model} -body {
    set result {}
    foreach {model low high} {
        sky130_fd_pr__nfet_01v8          0.15 20.2
        sky130_fd_pr__pfet_01v8_hvt      0.15 20.2
        sky130_fd_pr__special_nfet_01v8  0.15 0.18
    } {
        set width [expr {$model eq "sky130_fd_pr__special_nfet_01v8" ? 0.36e-6 : 0.42e-6}]
        foreach length [list $low [expr {$low * 0.9999}] $high [expr {$high * 1.0001}]] {
            lappend result [errorof [list ed::resize::check $library X1 $model $width [expr {$length * 1e-6}] 1 M1]]
        }
    }
    set result
} -result {{} {ed::resize: L 0.149985 um of X1 (sky130_fd_pr__nfet_01v8, M1 x1) is below lmin 0.15 um of model nshort_model} {} {ed::resize: L 20.202 um of X1 (sky130_fd_pr__nfet_01v8, M1 x1) is above lmax 20.2 um of model nshort_model} {} {ed::resize: L 0.149985 um of X1 (sky130_fd_pr__pfet_01v8_hvt, M1 x1) is below lmin 0.15 um of model phighvt_model} {} {ed::resize: L 20.202 um of X1 (sky130_fd_pr__pfet_01v8_hvt, M1 x1) is above lmax 20.2 um of model phighvt_model} {} {ed::resize: L 0.149985 um of X1 (sky130_fd_pr__special_nfet_01v8, M1 x1) is below lmin 0.15 um of model sky130_fd_pr__special_nfet_01v8__model} {} {ed::resize: L 0.180018 um of X1 (sky130_fd_pr__special_nfet_01v8, M1 x1) is above lmax 0.18 um of model sky130_fd_pr__special_nfet_01v8__model}}

test resize-3.7 {a model the kit does not hold cannot be checked} -body {
    errorof {ed::resize::check $library X1 sky130_fd_pr__nokit_fet 0.42e-6 0.15e-6 1 M1}
} -result {model sky130_fd_pr__nokit_fet is not in the model files of the kit, so its bins cannot be checked}

test resize-3.8 {the extracted netlist is checked in the same microns} -body {
    ed::cell dfxtp_1 -kind extracted -netlist $extracted
    errorof {ed::resize dfxtp_1 -scale {M3 1.32}}
} -result {ed::resize: W 0.4752 um of X20 (sky130_fd_pr__special_nfet_01v8, M3 x1.32) is above wmax 0.42 um of model sky130_fd_pr__special_nfet_01v8__model at L 0.15 um}

# ============================================================================
# Refusals
# ============================================================================

test resize-4.1 {a factor of 0 and a negative factor} -body {
    ed::cell dfxtp_1
    list [errorof {ed::resize dfxtp_1 -scale {M1 0}}] [errorof {ed::resize dfxtp_1 -scale {M1 -1.32}}]
} -result {{ed::resize: factor 0 of M1 must be greater than 0} {ed::resize: factor -1.32 of M1 must be greater than 0}}

test resize-4.2 {a factor that is not a number} -body {
    ed::cell dfxtp_1
    list [errorof {ed::resize dfxtp_1 -scale {M1 big}}] [errorof {ed::resize dfxtp_1 -scale {M1 1.32u}}]
} -result {{ed::resize: factor 'big' of M1 is not a number} {ed::resize: factor '1.32u' of M1 is not a number}}

test resize-4.3 {an unknown role names the known ones} -body {
    ed::cell dfxtp_1
    errorof {ed::resize dfxtp_1 -scale {M5 1.32}}
} -result {ed::resize: unknown role 'M5' in -scale; accepted: master_pd, master_pu, M1, M2, M3, M4}

test resize-4.4 {garbled pairs} -body {
    ed::cell dfxtp_1
    list [errorof {ed::resize dfxtp_1 -scale {M1}}] [errorof {ed::resize dfxtp_1 -scale {M1 1.32 M3}}] \
        [string map [list \x7b <] [errorof [list ed::resize dfxtp_1 -scale "M1 \x7b1.32"]]] [errorof {ed::resize dfxtp_1}] \
        [errorof {ed::resize dfxtp_1 -scale {1.32 M1}}]
} -result {{ed::resize: -scale takes pairs of role and factor, got 'M1'} {ed::resize: -scale takes pairs of role and factor, got 'M1 1.32 M3'} {ed::resize: -scale takes pairs of role and factor, got 'M1 <1.32'} {ed::resize: -scale is missing; give pairs of role and factor such as {M1 1.32}} {ed::resize: unknown role '1.32' in -scale; accepted: master_pd, master_pu, M1, M2, M3, M4}}

test resize-4.5 {one device under two factors and one role given twice} -body {
    ed::cell dfxtp_1
    list [errorof {ed::resize dfxtp_1 -scale {M3 1.1 master_pd 1.05}}] [errorof {ed::resize dfxtp_1 -scale {M1 1.1 M1 1.2}}]
} -result {{ed::resize: device X17 is in both M3 and master_pd; give it one factor} {ed::resize: role M1 is given twice in -scale}}

test resize-4.6 {a cell that is not loaded} -body {
    set saved $::ed::session
    set ::ed::session [dict create kit $kit]
    set none [errorof {ed::resize dfxtp_1 -scale {M1 1.32}}]
    ed::cell dfxtp_1
    set other [errorof {ed::resize dfxtp_2 -scale {M1 1.32}}]
    set ::ed::session $saved
    list $none $other
} -result {{no cells loaded; run ed::cell first} {ed::resize: cell 'dfxtp_2' is not loaded (loaded: dfxtp_1); run ed::cell dfxtp_2 first}}

test resize-4.7 {an unknown option} -body {
    ed::cell dfxtp_1
    errorof {ed::resize dfxtp_1 -factor {M1 1.32}}
} -result {ed::resize: unknown option '-factor'; accepted: -scale, -dir}

test resize-4.8 {a refused size writes no file} -body {
    ed::cell dfxtp_1
    file delete -force [file join $::ed::resize::dir sky130_fd_sc_hd__dfxtp_1_M3x1p32.spice]
    errorof {ed::resize dfxtp_1 -scale {M3 1.32}}
    file exists [file join $::ed::resize::dir sky130_fd_sc_hd__dfxtp_1_M3x1p32.spice]
} -result 0

set ::ed::resize::dir ""
# ============================================================================
# The study's M1 row against a second, direct search
# ============================================================================

# The committed study report names, for each sizing and curve, the worst
# value before and after and its t_skew. M1 of the role table is the pfet
# X5 of the extracted netlist (a_381_47# D VPWR VPB), sized here by the
# test's own edit of its line, not by ed::resize.
proc studyrow {path sizing arc edge charge} {
    set text [ed::util::readfile $path]
    set block [lindex [split [string map [list "\nSizing " \x01] $text] \x01] \
        [lsearch -glob [split [string map [list "\nSizing " \x01] $text] \x01] "$sizing,*"]]
    set pattern [format {worst %s %s, %s fC\s.*?\n\s+t_skew and onset\s+before (\S+) ps at t_skew (\S+) ps,.*?; after (\S+) ps at t_skew (\S+) ps,} \
        $arc $edge $charge]
    if {![regexp $pattern $block -> before beforeSkew after afterSkew]} {
        error "no worst $arc $edge at $charge fC with both values in the $sizing block of $path"
    }
    list [expr {$before * 1e-12}] [expr {$beforeSkew * 1e-12}] [expr {$after * 1e-12}] [expr {$afterSkew * 1e-12}]
}

proc ownresize {source target name} {
    set text [ed::util::readfile $source]
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp {^X5 a_381_47# D VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=(\S+) pd=(\S+) as=(\S+) ps=(\S+) w=(\S+) l=(\S+)$} \
                $line -> ad pd as ps w l]} {
            set f 1.32
            set line [format "X5 a_381_47# D VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=%.10g pd=%.10g as=%.10g ps=%.10g w=%.10g l=%s" \
                [expr {$ad * $f}] [expr {$pd + 2 * ($f - 1) * $w}] [expr {$as * $f}] [expr {$ps + 2 * ($f - 1) * $w}] \
                [expr {$w * $f}] $l]
            incr found
        }
        regsub {^(\.subckt|\.ends) sky130_fd_sc_hd__dfxtp_1\M} $line "\\1 $name" line
        lappend lines $line
    }
    if {$found != 1} {
        error "the line of X5 was found $found times in $source"
    }
    ed::util::writefile $target [join $lines \n]
}

test resize-5 {the M1 1.32 change of the worst setup at 10 fC on n is met by a direct search on a netlist sized by the test} -body {
    set report [file join $::testroot samples resize_dfxtp_1_tt_025C_1v80_rcx.txt]
    set combined [ed::kit sky130A -lib combined -corner tt -temp 25 -vdd auto]
    set rows {}
    foreach edge {rise fall} {
        lappend rows $edge [studyrow $report {M1 1.32} setup $edge 10]
    }
    lassign [lsort -real -decreasing -index {1 2} [lmap {edge row} $rows {list $edge $row}]] chosen
    lassign $chosen edge row
    lassign $row before beforeSkew after afterSkew
    set name sky130_fd_sc_hd__dfxtp_1_M1x1p32
    set own [file join [scratch resize_own] $name.spice]
    ownresize $extracted $own $name
    ed::cell dfxtp_1 -node auto -kind extracted -netlist $extracted
    ed::cell dfxtp_1_M1x1p32 -node auto -kind extracted -netlist $own
    # An empty cache of its own, so that both searches are simulated again
    set ::ed::cache::dir [scratch resize_cache]
    set found {}
    foreach {short tskew} [list dfxtp_1 $beforeSkew dfxtp_1_M1x1p32 $afterSkew] {
        set context [ed::contour::start $short -pushout 0.1 -jobs 1 -run resize.test]
        ed::run::task [list apply {{context new tskew} {
            set ::direct [ed::contour::struck_search $context setup $new 500p 500p \
                [dict create charge 10f tau 90p tskew $tskew diff n]]
        }} $context [ed::sweep::sense setup $edge] $tskew]
        ed::run::wait
        ed::run::shutdown
        lappend found [dict get $::direct value]
    }
    lassign $found directBefore directAfter
    list [expr {[ed::sweep::ratio $before $directBefore] <= 1.0}] [expr {[ed::sweep::ratio $after $directAfter] <= 1.0}] \
        [expr {[ed::sweep::ratio [expr {$after - $before}] [expr {$directAfter - $directBefore}]] <= 1.0}] \
        [llength [glob -nocomplain -directory $::ed::cache::dir *]]
} -cleanup {
    set ::ed::cache::dir ""
} -match glob -result {1 1 1 [1-9]*}

test resize-5.1 {the study report without the row is refused} -body {
    set path [file join [scratch resize_own] report.txt]
    ed::util::writefile $path "Sizing M1 1.32, restoring a hit on the n diffusion\n  worst setup rise, 10 fC  no value\n"
    list [catch {studyrow $path {M1 1.32} setup rise 10} message] $message
} -result [list 1 "no worst setup rise at 10 fC with both values in the M1 1.32 block of [file join [scratch resize_own] report.txt]"]

cleanupTests
