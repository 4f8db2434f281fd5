* well_parasitics: the port-net p-wells against their deep n-well, and it against the substrate.
* Ports: VDD VSS NG REF REF9 (each junction as its capacitance at its reverse bias: kit diode, .ac, tt)
.subckt well_parasitics VDD VSS NG REF REF9
CDNG  NG   VDD 0.79p  $ NG well of the core pair (9 units of 24/6), not drawn: 2176 um2, 320 um (the estimate of 2200 um2 less the some 24 um2 that it held for the start-up's replica); diode_pw2dn at 0.45 V reverse
CDNGS NG   VDD 48f    $ the start-up's drawn NG island (XDR, XLN) 172 um2, 54 um: diode_pw2dn 71.7 fF less the 24.0 fF NG-VDD that Magic extracts (make well-caps)
CDREF REF  VDD 0.89p  $ drawn REF island 4280 um2, 268 um: diode_pw2dn 1.44 pF less the 0.55 pF REF-VDD that Magic extracts (120 aF/um2)
CDR9  REF9 VDD 0.18p  $ drawn REF9 island 757 um2, 131 um: diode_pw2dn 0.28 pF less the 0.10 pF REF9-VDD extracted
CDNW  VSS  VDD 0.27p  $ deep n-well of the core (not drawn): 2600 um2, 204 um; diode_ps2dn at 0.8 V reverse; the array's and the start-up's are extracted (1.03 pF and the start-up's 666 um2)
.ends well_parasitics
