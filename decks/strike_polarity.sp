strike polarity, one particle hit on a held storage node
* ----------------------------------------------------------------------------
* strike_polarity.sp  hit polarity on a held storage node
* ----------------------------------------------------------------------------

* Models and cell
* The kit netlist writes sizes as w=420000u, which means 0.42 um only under
* scale=1e-6.
.option scale=1e-6
{{MODELS}}
{{NETLIST}}
.temp {{TEMP}}

* Supplies
Vpwr vpwr 0 {{VDD}}
Vgnd vgnd 0 0
Vpb  vpb  0 {{VDD}}
Vnb  vnb  0 0

* Held inputs
Vclk clk 0 {{CLK}}
Vd   d   0 {{D}}

* Cell
x1 {{PINS}} {{SUBCKT}}

* Storage loop
.nodeset v(x1.{{NODE}})={{STORED}} v(x1.{{LOOP}})={{LOOPLEVEL}}

* Hit
{{HIT}}

.save v(x1.{{NODE}})

.control
set num_threads=1
tran {{TSTEP}} {{TSTOP}}
meas tran before find v(x1.{{NODE}}) at={{THIT}}
meas tran after {{EXTREME}} v(x1.{{NODE}}) from={{THIT}} to={{TSTOP}}
print before after
quit
.endc

.end
