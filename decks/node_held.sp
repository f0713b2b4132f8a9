{{SUBCKT}} struck node held by a voltage source
* ----------------------------------------------------------------------------
* node_held.sp  struck node on a source, clock before its edge
* ----------------------------------------------------------------------------
* The kit netlists give sizes in microns as w=420000u, so scale is 1e-6.
.option scale=1e-6
{{MODELS}}
{{NETLIST}}
.temp {{TEMP}}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16

* Stored state before the edge
{{STATE}}

* Supplies and held inputs
Vpwr  vpwr  0  {{VDD}}
Vgnd  vgnd  0  0
Vclk  {{CLOCK_NET}}  0  {{CLOCK}}
Vd    {{DATA_NET}}  0  {{DATA}}
X1 {{PORTS}} {{SUBCKT}}
Cload {{OUTPUT_NET}} 0 1f

* The node source takes the stored level for the operating point, a unit
* small signal for ac, and a ramp per point through its PWL
Vnode x1.{{NODE}} 0 DC {{LEVEL}} AC 1 PWL(0 {{LEVEL}} 1 {{LEVEL}})

.save v(x1.{{NODE}}) v(x1.{{LOOP}}) i(vnode)

.control
set num_threads=1
{{POINT}}
.endc
.end
