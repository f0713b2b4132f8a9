# ----------------------------------------------------------------------------
# lut_kit.tcl  kit dict at tt for the SETU table tests
# ----------------------------------------------------------------------------
name   sky130A
lib    combined
corner tt
temp   25.0
vdd    1.8
stem   tt_025C_1v80
