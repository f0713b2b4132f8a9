# ----------------------------------------------------------------------------
# capacitance.tcl  input pin capacitance from ramp charges
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------------

# Charge drawn from the pin's source over a rising and a falling ramp, with
# the clock low and the output held, divided by the swing
proc ed::contour::capacitance {context} {
    set vdd [dict get $context vdd]
    set slew 50e-12
    set jobs {}
    foreach pin [list [dict get $context clock] [dict get $context data]] {
        set source [expr {$pin eq [dict get $context clock] ? "vclk" : "vd"}]
        set deck [dict get $context decks 0]
        set ramp [ramp $context $slew rise]
        set rise 0.5e-9
        set fall 2.5e-9
        set waveform [list 0 0 {*}[edge $context $rise $slew 0 1] {*}[edge $context $fall $slew 1 0]]
        set quiet [list 0 0 5e-9 0]
        set clockWave [expr {$source eq "vclk" ? $waveform : $quiet}]
        set dataWave  [expr {$source eq "vd" ? $waveform : $quiet}]
        set window 1.0e-9
        set commands [join [list \
            "alter @vclk\[pwl\] = [pwl $clockWave]" \
            "alter @vd\[pwl\] = [pwl $dataWave]" \
            "alter cload = 1.7e-15" \
            "tran 2p 4.5e-9 0 20p" \
            "meas tran qrise integ i($source) from=[format %.6e [expr {$rise - $ramp}]] to=[format %.6e [expr {$rise + $window}]]" \
            "meas tran qfall integ i($source) from=[format %.6e [expr {$fall - $ramp}]] to=[format %.6e [expr {$fall + $window}]]"] \n]
        lappend jobs $pin [list ::ed::contour::charges $deck $commands $pin] {0 1} {}
    }
    set charges [gather $jobs]
    set pins [dict create]
    foreach pin [list [dict get $context clock] [dict get $context data]] {
        lassign [dict get $charges $pin] qrise qfall
        set rise [expr {abs($qrise) / $vdd}]
        set fall [expr {abs($qfall) / $vdd}]
        dict set pins $pin [dict create capacitance [expr {max($rise, $fall)}] \
            rise_capacitance $rise fall_capacitance $fall]
    }
    return $pins
}

proc ed::contour::charges {deck commands pin} {
    set measures [ed::run::simulate $deck $commands]
    foreach name {qrise qfall} {
        if {[dict get $measures $name] eq "failed"} {
            ed::util::fail "capacitance of $pin: the $name charge measure failed"
        }
    }
    return [list [dict get $measures qrise] [dict get $measures qfall]]
}
