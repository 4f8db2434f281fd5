* wire_loads: estimated wiring capacitance of the nets between the blocks (schematic only).
* Ports: VSS NG PG PGB IREF IBIAS REF REF9 OUT1 OUT2 OUT3 OUT4 (the drawn array's, start-up's and range
* selector's own wiring is extracted; these are the nets between the blocks)
.subckt wire_loads VSS NG PG PGB IREF IBIAS REF REF9 OUT1 OUT2 OUT3 OUT4
* about 0.1 fF/um of metal 1-2 at minimum width, lengths from the planned floorplan
CNG   NG   VSS 10f  $ core to start-up net, 100 um
CPG   PG   VSS 30f  $ along the core's PMOS units and the ten IBIAS units (28 units before the closure, the estimate kept)
CPGB  PGB  VSS 30f  $ along 28 PMOS units
CIREF IREF VSS 10f  $ core to array net, 100 um
CIB   IBIAS VSS 10f  $ core to array net, 100 um (its 200 um across the array: extracted)
CREF  REF  VSS 10f  $ range_sel to array net, 100 um (its 200 um across the array: extracted)
CREF9 REF9 VSS 10f  $ range_sel to array net, 100 um
CO1   OUT1 VSS 10f  $ 100 um of routing from the array to the pin
CO2   OUT2 VSS 10f  $ 100 um of routing from the array to the pin
CO3   OUT3 VSS 10f  $ 100 um of routing from the array to the pin
CO4   OUT4 VSS 10f  $ 100 um of routing from the array to the pin
.ends wire_loads
