# ----------------------------------------------------------------------------
# resize.tcl  resized netlist copies, not built yet
# ----------------------------------------------------------------------------

proc ed::resize {name args} {
    ed::util::unbuilt "ed::resize" scope:cmd:resize
}
