{{SUBCKT}} clock, data and load testbench
* ----------------------------------------------------------------------------
* ff_timing.sp  edge-triggered cell timing testbench
* ----------------------------------------------------------------------------
* The kit netlists give sizes in microns as w=420000u, so scale is 1e-6.
.option scale=1e-6
{{MODELS}}
{{NETLIST}}
.temp {{TEMP}}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

* Stored state before the edge
{{STATE}}

* Supplies and stimulus
Vpwr  vpwr  0  {{VDD}}
Vgnd  vgnd  0  0
Vclk  {{CLOCK_NET}}  0  PWL(0 {{CLOCK0}} 1 {{CLOCK0}})
Vd    {{DATA_NET}}  0  PWL(0 {{DATA0}} 1 {{DATA0}})
{{SIDE}}
X1 {{PORTS}} {{SUBCKT}}
Cload {{OUTPUT_NET}} 0 1f
{{HIT}}

.save v({{CLOCK_NET}}) v({{DATA_NET}}) v({{OUTPUT_NET}}) i(vclk) i(vd) i(vpwr){{PROBES}}

.control
set num_threads=1
{{POINT}}
.endc
.end
