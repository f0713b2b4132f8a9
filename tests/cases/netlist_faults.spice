* ----------------------------------------------------------------------------
* netlist_faults.spice  broken subcircuits, one fault each
* ----------------------------------------------------------------------------

.subckt short_fields A Y VGND
X0 Y A VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt bare_param A Y VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 0.15
.ends

.subckt extra_terminal A Y VGND
X0 Y A VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt no_devices A Y
C0 A Y 1f
.ends

.subckt bad_cap A Y VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 A Y 1.5xf
.ends

.subckt resistor A Y VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 A Y 100
.ends

.subckt open_middle A Y VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.subckt after_open A Y VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt open_end A Y VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
