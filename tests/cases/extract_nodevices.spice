* ----------------------------------------------------------------------------
* extract_nodevices.spice  dfxtp_1 extraction that holds no devices
* ----------------------------------------------------------------------------
* Ports and coupling capacitors as Magic writes them, with every device line
* left out.

.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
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
.ends
