{{SUBCKT}} restoring path inside the cell, struck node forced
* ----------------------------------------------------------------------------
* device_cell.sp  struck node held by a source in the whole cell
* ----------------------------------------------------------------------------
* The kit netlists give sizes in microns as w=420000u, so scale is 1e-6.
.option scale=1e-6
{{MODELS}}
{{NETLIST}}
.temp {{TEMP}}

* Supplies and held inputs
Vpwr   vpwr  0  {{VDD}}
Vgnd   vgnd  0  0
Vclk   {{CLOCK_NET}}  0  {{CLOCK}}
{{INPUTS}}

* Each point sets the node and the data level with alter
Vnode  x1.{{NODE}}  0  dc 0
X1 {{PORTS}} {{SUBCKT}}

.control
set num_threads=1
.endc
.end
