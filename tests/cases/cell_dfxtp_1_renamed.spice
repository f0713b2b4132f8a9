* ----------------------------------------------------------------------------
* cell_dfxtp_1_renamed.spice  dfxtp_1 with renamed nets and shuffled devices
* ----------------------------------------------------------------------------
* Internal nets renamed or stripped of their trailing '#', devices reordered
* and renumbered, and drain and source swapped on two devices in three.

.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
X0 sstore clkp mbar VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X1 a_561_413 clkn mstore VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 VPWR clkn clkp VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X3 mbar mstore VGND VNB sky130_fd_pr__nfet_01v8 w=640000u l=150000u
X4 mstore clkn a_381_47 VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X5 sstore clkp a_975_413 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X6 VPWR sbar a_975_413 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X7 VPWR sstore sbar VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X8 a_381_47 clkp mstore VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X9 a_592_47 clkp mstore VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X10 Q sbar VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X11 VGND sbar Q VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X12 mbar mstore VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=750000u l=150000u
X13 VPWR CLK clkn VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X14 sbar sstore VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X15 VGND mbar a_592_47 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X16 a_381_47 D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X17 a_1017_47 sbar VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X18 sstore clkn mbar VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X19 a_1017_47 clkn sstore VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X20 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X21 a_381_47 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X22 VPWR mbar a_561_413 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X23 VGND clkn clkp VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
