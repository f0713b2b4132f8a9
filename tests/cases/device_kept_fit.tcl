# ----------------------------------------------------------------------------
# device_kept_fit.tcl  kept fit of the unpatched plain dfxtp_1
# ----------------------------------------------------------------------------
# Written from the unpatched kit netlist at tt, 25 C and 1.8 V by these
# commands in tclsh after package require edgestrike:
#   ed::kit sky130A
#   ed::cell dfxtp_1
#   ed::sweep_device nfet_01v8 -from-cell dfxtp_1 -inst master_pd -vds {0 1.8 0.0075}
#   ed::fit shichman -vds linear
#   ed::sweep_device pfet_01v8_hvt -from-cell dfxtp_1 -inst master_pu -vds {0 1.8 0.0075}
#   ed::fit shichman -vds linear
# k is in A/V^2 and Vth in V, both magnitudes.
master_pd  {k 1.30904e-04  Vth 0.220737}
master_pu  {k 3.38673e-05  Vth 0.428604}
