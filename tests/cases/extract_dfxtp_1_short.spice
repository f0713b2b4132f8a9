* ----------------------------------------------------------------------------
* extract_dfxtp_1_short.spice  dfxtp_1 extraction with one device line removed
* ----------------------------------------------------------------------------
* The output pfet X4 is left out, which no role of the table names.

.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
X0 Q a_1059_315# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X1 a_891_413# a_193_47# a_634_159# VNB sky130_fd_pr__special_nfet_01v8 ad=0.0684 pd=0.74 as=0.0989 ps=0.995 w=0.36 l=0.15
X2 a_561_413# a_27_47# a_466_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.07665 pd=0.785 as=0.06825 ps=0.745 w=0.42 l=0.15
X3 VPWR CLK a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l=0.15
X5 a_381_47# D VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.05775 pd=0.695 as=0.1092 ps=1.36 w=0.42 l=0.15
X6 VGND a_634_159# a_592_47# VNB sky130_fd_pr__nfet_01v8 ad=0.12095 pd=1.085 as=0.0696 ps=0.765 w=0.42 l=0.15
X7 VPWR a_891_413# a_1059_315# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.27 ps=2.54 w=1 l=0.15
X8 a_466_413# a_193_47# a_381_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.06825 pd=0.745 as=0.05775 ps=0.695 w=0.42 l=0.15
X9 VPWR a_634_159# a_561_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.17887 pd=1.26 as=0.07665 ps=0.785 w=0.42 l=0.15
X10 a_634_159# a_466_413# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0989 pd=0.995 as=0.12095 ps=1.085 w=0.64 l=0.15
X11 a_634_159# a_466_413# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1095 pd=1.075 as=0.17887 ps=1.26 w=0.75 l=0.15
X12 a_975_413# a_193_47# a_891_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0882 pd=0.84 as=0.0567 ps=0.69 w=0.42 l=0.15
X13 VGND a_1059_315# a_1017_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.066 ps=0.745 w=0.42 l=0.15
X14 a_193_47# a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X15 a_891_413# a_27_47# a_634_159# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.1095 ps=1.075 w=0.42 l=0.15
X16 a_592_47# a_193_47# a_466_413# VNB sky130_fd_pr__special_nfet_01v8 ad=0.0696 pd=0.765 as=0.0621 ps=0.705 w=0.36 l=0.15
X17 VPWR a_1059_315# a_975_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0882 ps=0.84 w=0.42 l=0.15
X18 a_1017_47# a_27_47# a_891_413# VNB sky130_fd_pr__special_nfet_01v8 ad=0.066 pd=0.745 as=0.0684 ps=0.74 w=0.36 l=0.15
X19 a_193_47# a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.0864 ps=0.91 w=0.64 l=0.15
X20 a_466_413# a_27_47# a_381_47# VNB sky130_fd_pr__special_nfet_01v8 ad=0.0621 pd=0.705 as=0.0813 ps=0.83 w=0.36 l=0.15
X21 VGND a_891_413# a_1059_315# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X22 a_381_47# D VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0813 pd=0.83 as=0.1092 ps=1.36 w=0.42 l=0.15
X23 VGND CLK a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
C0 a_27_47# a_381_47# 0.06237f
C1 a_27_47# a_466_413# 0.27407f
C2 a_27_47# a_561_413# 0.0027f
C3 a_27_47# a_634_159# 0.143f
C4 a_27_47# a_891_413# 0.03285f
C5 a_193_47# a_27_47# 0.98451f
C6 a_193_47# a_381_47# 0.1033f
C7 a_193_47# a_466_413# 0.08413f
C8 a_193_47# a_592_47# 0.00135f
C9 a_193_47# a_634_159# 0.12813f
C10 a_193_47# a_891_413# 0.19718f
C11 a_193_47# a_975_413# 0
C12 a_381_47# a_466_413# 0.03757f
C13 a_381_47# a_561_413# 0.00138f
C14 a_381_47# a_634_159# 0
C15 a_466_413# a_561_413# 0.00772f
C16 a_466_413# a_592_47# 0.00553f
C17 a_466_413# a_634_159# 0.23992f
C18 a_592_47# a_634_159# 0
C19 a_634_159# a_891_413# 0.03719f
C20 a_634_159# a_975_413# 0.00131f
C21 a_891_413# a_975_413# 0.00851f
C22 a_1017_47# a_634_159# 0
C23 a_1017_47# a_891_413# 0.00617f
C24 a_1017_47# a_1059_315# 0
C25 a_1059_315# a_27_47# 0.04875f
C26 a_1059_315# a_193_47# 0.03405f
C27 a_1059_315# a_634_159# 0
C28 a_1059_315# a_891_413# 0.31086f
C29 CLK a_27_47# 0.21718f
C30 CLK a_193_47# 0.0036f
C31 CLK VGND 0.01946f
C32 CLK VNB 0.16282f
C33 CLK VPB 0.07006f
C34 CLK VPWR 0.01941f
C35 D a_27_47# 0.06586f
C36 D a_193_47# 0.1768f
C37 D a_381_47# 0.11219f
C38 D VGND 0.04032f
C39 D VNB 0.1088f
C40 D VPB 0.09689f
C41 D VPWR 0.02628f
C42 Q a_27_47# 0
C43 Q a_193_47# 0
C44 Q a_891_413# 0.00215f
C45 Q a_1059_315# 0.08125f
C46 Q VGND 0.0769f
C47 Q VNB 0.08826f
C48 Q VPB 0.01383f
C49 Q VPWR 0.11118f
C50 VGND a_27_47# 0.13899f
C51 VGND a_193_47# 0.20451f
C52 VGND a_381_47# 0.05471f
C53 VGND a_466_413# 0.09294f
C54 VGND a_592_47# 0.00814f
C55 VGND a_634_159# 0.12777f
C56 VGND a_891_413# 0.13449f
C57 VGND a_975_413# 0
C58 VGND a_1017_47# 0.0056f
C59 VGND a_1059_315# 0.15786f
C60 VGND VNB 0.83207f
C61 VGND VPB 0.01254f
C62 VGND VPWR 0.0639f
C63 VNB a_27_47# 0.33991f
C64 VNB a_193_47# 0.21328f
C65 VNB a_381_47# 0.01298f
C66 VNB a_466_413# 0.09536f
C67 VNB a_634_159# 0.10415f
C68 VNB a_891_413# 0.12343f
C69 VNB a_1059_315# 0.1816f
C70 VNB VPB 1.49072f
C71 VNB VPWR 0.64938f
C72 VPB a_27_47# 0.25419f
C73 VPB a_193_47# 0.17849f
C74 VPB a_381_47# 0.01589f
C75 VPB a_466_413# 0.07827f
C76 VPB a_634_159# 0.07963f
C77 VPB a_891_413# 0.07294f
C78 VPB a_1059_315# 0.15529f
C79 VPB VPWR 0.19712f
C80 VPWR a_27_47# 0.38609f
C81 VPWR a_193_47# 0.12066f
C82 VPWR a_381_47# 0.06183f
C83 VPWR a_466_413# 0.18046f
C84 VPWR a_561_413# 0.00405f
C85 VPWR a_634_159# 0.10283f
C86 VPWR a_891_413# 0.1188f
C87 VPWR a_975_413# 0.00521f
C88 VPWR a_1017_47# 0
C89 VPWR a_1059_315# 0.2375f
.ends

