* ----------------------------------------------------------------------------
* netlist_forms.spice  subcircuit forms the netlist reader must accept
* ----------------------------------------------------------------------------

.subckt other A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.SUBCKT Forms A B
+ VGND VPWR Y $ ports continue here
* comment inside the subcircuit
X1 n1 A VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L = 0.15 $ trailing comment
X2 n1 A VPWR VPWR
+ sky130_fd_pr__pfet_01v8_hvt w=0.84
* comment between continuation lines
+ l=0.15
M3 Y n1 VGND VGND sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
C1 n1 VGND 1.5f
C2 Y n2 0.2f
.param unused=1
.Ends Forms
