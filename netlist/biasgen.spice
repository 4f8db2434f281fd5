* biasgen: top level of bodytied-biasgen, with wire loads and well parasitics (Design notes).
* Ports: VDD VSS RANGE OUT1 OUT2 OUT3 OUT4
.include netlist/wire_loads.spice
.include netlist/well_parasitics.spice

.subckt biasgen VDD VSS RANGE OUT1 OUT2 OUT3 OUT4
* core gates NG (DT n pair), PG (p mirror); IREF to the leg, IBIAS to the cascodes (x1 low, x10 high)
Xcore  VDD VSS NG PG PGB IREF IBIAS             ptat_core
Xsu    VDD VSS NG PG                            startup
Xrs    VDD VSS RANGE PGB REF REF9               range_sel
Xarr   VDD VSS IREF IBIAS REF REF9 OUT1 OUT2 OUT3 OUT4 mirror_array
Xwl    VSS NG PG PGB IREF IBIAS REF REF9 OUT1 OUT2 OUT3 OUT4 wire_loads
Xwp    VDD VSS NG REF REF9                      well_parasitics
.ends biasgen
