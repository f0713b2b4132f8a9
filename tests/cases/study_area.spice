* study_area.spice: a subcircuit of two transistors for the gate area test,
* written for edgestrike's tests. W x L: 0.42 x 0.15 + 1.00 x 0.25 = 0.313 um^2
.subckt study_pair A Y VGND VNB VPB VPWR
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=250000u
.ends study_pair
.subckt study_nolength A Y VGND VNB
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u
.ends study_nolength
.subckt study_garbled A Y VGND VNB
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=wide l=150000u
.ends study_garbled
.subckt study_zero A Y VGND VNB
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0 l=150000u
.ends study_zero
