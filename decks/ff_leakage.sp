{{SUBCKT}} leakage at one held state
* ----------------------------------------------------------------------------
* ff_leakage.sp  static supply current of a held state
* ----------------------------------------------------------------------------
* The kit netlists give sizes in microns as w=420000u, so scale is 1e-6.
.option scale=1e-6
{{MODELS}}
{{NETLIST}}
.temp {{TEMP}}
* Leakage is a few pA, and the default gmin of 1e-12 S would add more
* current than that from every junction.
.option noinit klu gmin=1e-15 reltol=1e-6

* Every storage net starts at its level in the state
{{STATE}}

Vpwr  vpwr  0  {{VDD}}
Vgnd  vgnd  0  0
Vclk  {{CLOCK_NET}}  0  {{CLOCK}}
Vd    {{DATA_NET}}  0  {{DATA}}
X1 {{PORTS}} {{SUBCKT}}

.save i(vpwr) v({{OUTPUT_NET}})

.control
set num_threads=1
{{POINT}}
.endc
.end
