{{SUBCKT}} {{ROLE}} restoring path, DC sweep of gate and struck node
* ----------------------------------------------------------------------------
* device_dc.sp  restoring-path devices swept on their own
* ----------------------------------------------------------------------------
* The kit netlists give sizes in microns as w=420000u, so scale is 1e-6.
.option scale=1e-6
{{MODELS}}
.temp {{TEMP}}

* Path devices, lines as read from the cell netlist
{{DEVICES}}

* Rail, wells and held gates
{{HELD}}

* Swept gate and struck node, both measured from the rail
{{SWEPT}}

.control
set num_threads=1
.endc
.end
