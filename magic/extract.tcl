# ----------------------------------------------------------------------------
# extract.tcl  C-only Magic extraction of one kit cell
# ----------------------------------------------------------------------------
# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#         magic/extract.tcl < /dev/null
# with EDGESTRIKE_CELL (cell name), EDGESTRIKE_OUT (output folder) and
# optionally EDGESTRIKE_LAYOUT (a .mag file other than the kit's) set.

proc edgestrike_extract {} {
    global env

    # Inputs
    foreach name {EDGESTRIKE_CELL EDGESTRIKE_OUT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set cell $env(EDGESTRIKE_CELL)
    if {![string match sky130_fd_sc_hd__* $cell]} {
        set cell sky130_fd_sc_hd__$cell
    }
    set out [file normalize $env(EDGESTRIKE_OUT)]
    if {[info exists env(EDGESTRIKE_LAYOUT)] && $env(EDGESTRIKE_LAYOUT) ne ""} {
        set layout [file normalize $env(EDGESTRIKE_LAYOUT)]
    } else {
        set layout [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag $cell.mag]
    }

    # Magic falls back to the kit's search path when the file it is told to
    # load is absent, so a missing layout is refused here.
    if {![file isfile $layout]} {
        error "layout $layout does not exist"
    }

    # Private copy
    file mkdir $out
    set copy [file join $out $cell.mag]
    file delete -force $copy $out/$cell.ext $out/$cell.spice
    file copy $layout $copy
    cd $out
    load [file rootname $copy]

    # Extraction without resistance, every coupling kept
    extract do local
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice scale off
    ext2spice -o [file join $out $cell.spice]
}

# A Tcl error in a script leaves Magic waiting at its prompt with exit status
# 0, so every error is printed and turned into exit status 1.
if {[catch edgestrike_extract message]} {
    puts stderr "edgestrike: $message"
    exit 1
}
quit -noprompt
