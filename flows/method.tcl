# ----------------------------------------------------------------------------
# method.tcl  method hash check of committed worst_q and SETU files
# ----------------------------------------------------------------------------
# Run as: bin/edgestrike flows/method.tcl FILE ...

if {![llength $argv]} {
    ed::util::fail "flows/method.tcl: name at least one committed library or report"
}
set count [ed::method::check $argv]
puts "method hash [ed::method::hash] matches $count committed files"
