* well_parasitics: the port-net p-wells against their deep n-well, and it against the substrate.
* Ports: VDD VSS NG REF REF9 (each junction as its capacitance at its reverse bias: kit diode, .ac, tt)
.subckt well_parasitics VDD VSS NG REF REF9
CDNG  NG   VDD 0.80p  $ NG well, the core pair (9 units of 24/6) and the start-up's replica XDR (estimated at its first 66/2, kept for 54/2), not drawn: 2200 um2, 320 um; diode_pw2dn at 0.45 V reverse
CDREF REF  VDD 0.89p  $ drawn REF island 4280 um2, 268 um: diode_pw2dn 1.44 pF less the 0.55 pF REF-VDD that Magic extracts (120 aF/um2)
CDR9  REF9 VDD 0.18p  $ drawn REF9 island 757 um2, 131 um: diode_pw2dn 0.28 pF less the 0.10 pF REF9-VDD extracted
CDNW  VSS  VDD 0.27p  $ deep n-well of the core (not drawn): 2600 um2, 204 um; diode_ps2dn at 0.8 V reverse; the array's is extracted (1.03 pF)
.ends well_parasitics
