# ----------------------------------------------------------------------------
# lut_entry.tcl  SETU results of one cell, points added by the test
# ----------------------------------------------------------------------------
kind      plain
run       tests/lut.test
criterion {setup is the least data-to-clock time at which Q captures with a delay at most 1.1 times the settled reference}
tau       90e-12
refined   {tskew 12 charge 3}
bands {
    {cell sky130_fd_sc_hd__dfxtp_1 pin D arc setup edge fall clock_slew 10e-12 data_slew 10e-12 load 1.7e-15 diff n
     charge 10e-15 kind upset from 0 to 42.5e-12}
}
onsets {
    {cell sky130_fd_sc_hd__dfxtp_1 pin D arc setup edge fall clock_slew 10e-12 data_slew 10e-12 load 1.7e-15 diff n
     charge 10e-15 onset 42.5e-12}
}
zones {
    {cell sky130_fd_sc_hd__dfxtp_1 pin D arc setup edge fall clock_slew 10e-12 data_slew 10e-12 load 1.7e-15 diff n
     t1 250e-12 t2 50e-12}
}
dips {
    {cell sky130_fd_sc_hd__dfxtp_1 pin D arc setup edge fall clock_slew 10e-12 data_slew 10e-12 load 1.7e-15 diff n
     charge 4e-15 tskew 100e-12 value 260e-12}
}
