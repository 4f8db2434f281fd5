* well_parasitics: the port-net p-wells against their deep n-well, and it against the substrate.
* Ports: VDD VSS NG REF REF9
.subckt well_parasitics VDD VSS NG REF REF9
* each junction as its capacitance at its reverse bias (kit diode, .ac, tt); floorplan areas
CDNG  NG   VDD 0.19p  $ NG well, core pair: 500 um2, 90 um; diode_pw2dn at 0.45 V reverse
CDREF REF  VDD 1.41p  $ REF well, 56 units: 4200 um2, 260 um; diode_pw2dn at 0.45 V reverse
CDR9  REF9 VDD 0.29p  $ REF9 well, 9 units: 800 um2, 120 um; diode_pw2dn at 0.45 V reverse
CDNW  VSS  VDD 0.97p  $ deep n-well, array and core: 13200 um2, 460 um; diode_ps2dn at 0.8 V reverse
.ends well_parasitics
