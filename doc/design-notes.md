# Design notes

The first section says how the circuit and its benches work. The numbered entries after it are the
design failures seen in simulation runs, each with what caused it and what changed. Figures are from
the netlists each note names at the corner named (the notes before the array was drawn, from the
schematic netlists; later ones, from the whole generator with the extracted array, or from the
model where they say so); those marked "gm/ID tables" come
from the single-device sweeps of benches/gmid/ (`make gmid`). The direct ngspice runs named in the
failure notes used the kit sections that `signoff sim` loads for the same corner; later figures come
from `signoff sim` itself.

## How the circuit works

The top level, netlist/biasgen.spice (ports VDD VSS RANGE OUT1 OUT2 OUT3 OUT4), wires the four leaf
blocks and puts the estimated wire loads and the well parasitics on the nets between them. The
sign-off tool supplies every deck with the leaf blocks' own files (netlist/<block>.spice), so the
top includes only the two files that it alone uses. The core makes a PTAT current, range_sel sets
the range, the mirror array copies the current to the four sink outputs, and the start-up kicks the
core out of its zero-current state.

Every NMOS with its body tied to its gate is nfet_01v8_lvt and every PMOS that carries bias current
is pfet_01v8_lvt (design review R1, R2). Every MOS has the junctions of a contacted, unshared
diffusion: as = ad = W x 0.29 um, ps = pd = 2 (W + 0.29) um.

### Core

netlist/ptat_core.spice is a subthreshold beta-multiplier on a dynamic-threshold (DT) NMOS pair.
Both sides are nfet_01v8_lvt with the body tied to the gate NG, in one isolated p-well in deep
n-well (the NG well). The 1x side XM1 is a diode; the K side is K = 8 separate units XM2_* of one
bin, with R in their common source RK. Each unit is W/L 24/6: 144 um2 against offset, and L = 6
against DIBL (note 12). In weak inversion the gate-source difference of the pair, UT ln K times a
slope factor that the DT connection brings near 1, falls across R:

    I = n UT ln K / R

It is proportional to absolute temperature because R has a first-order TC near zero: res_xhigh_po
(tc1 = -2.47e-3) in series with res_high_po (tc1 = +5.14e-4), about 1 : 4.8 in resistance
(architecture, Devices). As drawn, the res_xhigh_po is 0.35 um wide, about 53 kOhm at 2000 ohm/sq,
and the res_high_po 0.35 um wide, about 242 kOhm at 325 ohm/sq in a serpentine: high_po :
xhigh_po = 4.6 zeroes the slope from 0 to 70 C at typical (res_tc bench). R is half of what it was
before the start-up redesign, since each side now carries IREF, not IREF/2. Both substrate terminals
are at VSS. The xhigh_po device is res_xhigh_po_tc, the kit's res_xhigh_po with its TC restored
(Resistor fix, below; design review R14).

The p mirror on PG is pfet_01v8_lvt: the standard pfet_01v8 cannot bias the core inside 0.7 V
(design review R1). It is three identical self-cascode units, one for each core side and one for
IREF: XP*a (source at VDD, W/L 63/5) under XP*b (same gate, W/L 252/1, twenty times a's W/L). The
strong b holds a's drain close to VDD, so that a's VSD hardly moves with the supply: it is the
line-setting device, and b only shields it. The core runs at the reference current (each side
carries IREF) and IREF is a one-to-one copy of a side (m_p = 1) by construction. PG carries
1701 um2 of PMOS gate, 7.0 pF as the core's loop sees it at slow_cold (4.2 pF of its own), and
relaxes with a closed-loop constant of 3.4 us at slow_cold and sf_cold, 2.3 to 3.2 us elsewhere
(core bench, pg_tau_us; Start-up closure, below).

How it got there. Until the start-up redesign each side carried IREF/2 on two units of 50/8 over
50/2 and IREF had four such units: PG, with about 4000 um2, relaxed with some 8 us at slow_cold. The
redesign put each side at IREF (R halved, twice the current charging PG, 190 nA more supply
current) on two units of 60/8 over 60/2 and IREF on two units of 84/12 over 84/2 (4752 um2, 5.9 us).
The IREF leg was half of that area, but taking it off alone cannot reach 3.5 us: with the IREF
leg's gates driven from an ideal copy of PG the constant is still 3.9 us (note 36). The three
identical units cut the sides' area too; a strong b at a quarter of the area holds line better
than a long a (note 36).

The lengths and the b's strength are for the line budget (core <= 1.5 %, PMOS outputs <= 1.5 %:
architecture, Other budgets). From 0.7 to 0.9 V the IREF mirror's drain DREF stays put while its
source moves with the supply, so its output resistance sets most of the line error; in the high
range DREF is 65 mV higher (REF carries the whole leg's current on one bottom) and the IREF unit
runs within some 134 mV of VDD at slow_cold: a's VSD is then 97 mV (4 UT) and b's 37 mV (core bench,
iref_a_vsd_hi_mv, iref_b_vsd_hi_mv). The output moved 18 % with plain L = 1 units, 6.5 % with L = 4,
5.3 % with L = 8 and 4.0 % with the first self-cascode (slow, cold, high range; note 12). With the
three units line reads 3.60 % at slow_cold and 3.72 % at sf_cold (high range, schematic array),
against 3.87 and 4.15 % with the redesign's units; at the crossings ss_rlow_0c and fs_0c it reads
4.41 and 4.17 % on the schematic array (4.91 and 4.74 % on the old drawn array), under the 5 %
limit and, there, over the plan's 4.7 % allowance for the sign-off corners.

Outputs of the core:
- IREF, one unit (the core current), feeds the reference leg of the mirror array.
- IBIAS is one unit always on (XPB0) plus nine (XPB1 to XPB9) whose sources sit on PGB, which
  range_sel drives to VDD in the high range (x10) and to VSS in the low range (x1). Its units are
  W/L 2/1, about IREF/2.5 each (short L carries more). IBIAS only biases the cascodes, through a
  ratio that is logarithmic in it (cascode bias, below), so its units carry neither matching area
  nor long L.
- The nine are switched at their sources, not at their gates: at ff, 70 C, 0.9 V the lvt mirror runs
  at VSG = 74 mV, so a unit with its gate at VDD still carries a third of its on current (note 11).
  With its source at VSS a unit can conduct only from IBIAS towards VSS, and only where PG sits
  below IBIAS: at slow, cold by 0.18 V, some 0.5 nA for the nine (gm/ID tables), 1 % of the low
  range's IBIAS. At the other corners PG is above IBIAS and they are off.

The current is centred from simulation near 0.96 x nominal at typical (architecture, Accuracy): IREF
about 192 nA, so that the corners' worst errors fall at -24.0 % (slow_cold) and +24.1 % (fast_hot).
It was 0.93 x (186 nA) until the start-up closure, whose identical PMOS units made IREF exactly a
side's current (the redesign's longer IREF units carried 0.955 to 0.972 of it). R is trimmed in
design only, never on silicon.

XQK is the parasitic vertical NPN under the K side's sources (n+ source, NG p-well, deep n-well at
VDD): the kit's npn_05v5 W1L1 device scaled by m to the emitter area 8 x 6.96 um2 (m = 56; the
device ignores mult). Its collector current flows from VDD into RK, so the K side's channel, and
with it the mirror, carries that much less: an estimated 0.07 nA at slow_hot (VBE = 0.18 V), under
0.1 % of the core current (design review R13). It is simulation only: no such device is drawn, and a
layout of this block must leave it out of LVS.

XCN, a 1 pF MIM from NG to VSS, balances the NG well's junction to VDD (0.80 pF): NG has little
other capacitance to VSS, since the DT tie shorts its gate-to-body part, so without XCN a fast
supply ramp carried NG up to a running core's level and the start-up's detector released the kick
too early at hot crossings (note 24).

### Start-up

netlist/startup.spice kicks the core out of its zero-current state and ends the kick at a threshold
of the core's own current (design review R22, R23, R30). Its ports are VDD, VSS, NG and PG.

Power-on node X. XCX (a MIM of about 200 fF) ties X to VDD, so X follows a supply ramp at about 0.6
VDD while the core is dead; XSP (a PMOS copy of a fortieth of a side) holds it there against XSN's
leakage through a 1 ms ramp. Once the core runs, XSN (a plain lvt NMOS on NG) empties X within 10 to
60 us. X powers the comparator: XSW, in the replica's source, conducts only while X is up, so the
comparator draws no current once the start is over, and the static current of the block is XSP's
few nA.

Threshold (R22). Node W compares two currents:
- XDR, a DT nfet_01v8_lvt replica of the core's K side on NG (W/L 27 against the K side's 32, at
  L = 2), with a resistor R' = R (res_high_po, 318 um) in its source, sinks from W. Like the K side
  it grows as the core current at first and then, degenerated, only logarithmically;
- XDC, a PMOS copy of one core side (W/L 12 at L = 2, full scale), sources into W with the core's
  actual current: it sees PG, so a ramp that lifts NG while PG carries nothing reads as a dead core
  (note 24's case).
While the core is below the threshold the replica wins and W is low; above it the copy wins and W
rises to VDD. In DC the crossing lies at 0.60 to 0.76 of the settled core current at the six
corners of the sign-off, once from 0.05 to 5 x (bench detector, `make detector`,
doc/runs/detector.txt). It sits low in R22's window on purpose: in a start-up W moves at the copy's excess
over the replica and crosses the inverter's threshold 0.1 to 0.3 us after the DC crossing, while the
kick carries PG on. With the redesign's kick and W/L 33 (0.66 to 0.82 in DC) the kick ended 0.4 to
1.9 n UT past the final current; with W/L 27 and the slower kick below, within -1.2 to +0.2 n UT of it
(Start-up closure, below). A replica of
W/L 8 ended every kick nearest to final but crossed at 0.06 to 0.11 in DC, below the bench's 0.05 at
two corners: a release by W's delay alone, which R22 rules out (note 37). The copy is full scale so
that W swings fast: a copy at a twentieth took about 1 us (note 31). Two minimum inverters make
K = not W and KB.

The kick (R23, R30). While K is high:
- XI (lvt, W/L 0.42/4) pulls PG down: PG's 7 pF moves some 0.1 V/us, so that W's delay leaves PG
  within about 0.5 n UT of its final value at the slow corners; at L = 0.7, sized for the 10 to 12 pF
  of the redesign's PG, it moved 0.26 V/us and the kick ended 1 to 2 n UT past final;
- XIN (PMOS, W/L 0.42/16, gate KB) lifts NG with it. NG (4.4 pF at slow_cold) follows PG only through
  the 1x side's own current, 1 to 4 us late at a few nA, so that a kick on PG alone left NG behind
  and the core fell back at the release (Start-up settling, attempt 5); at L = 16 with XI at L = 4,
  NG is within 10 mV of final at the release at the hot corners and tt, where at L = 8 it led by up to
  18 mV (25 mV after the release): NG leading pulls PG on after the release.
Both stop when K falls at the threshold.

Re-arm after a supply dropout (design review R32, R37; note 42). A dropout couples X below VSS through
XCX; with the supply gone no device can bring X back within a threshold of VSS, so on the return X
would rise from there and stop short of the level that powers the comparator. Five devices re-arm it
at no static current:
- HOLD keeps the supply's last level: XHC, a DT NMOS diode in a p-well at VDD, charges XCH (about
  130 fF) to 0.09 to 0.15 V under VDD 100 us after a ramp, and blocks once VDD falls below HOLD;
- XLP, a DT PMOS powered from HOLD with its gate on VDD, raises LOSS once VDD has fallen below HOLD;
  XLN, a DT copy of a quarter of the core's 1x side on NG, holds LOSS at VSS while the core runs, so
  LOSS rises only where the core has stopped (note 43);
- XRA ties X to VDD while LOSS is up: X is lifted to VDD within 0.1 us of the fall and follows VDD
  until the core's return lifts NG, so XCX is as empty as at a cold start and X rises through it to
  its cold-start level. In normal operation LOSS sits at VSS and XLN in triode with no drain voltage.
The dropout bench (below) holds the outputs 20 us after each return; in every 10 us return that
leaves the core below a hundredth of its current the kick runs and X is within 2.1 n UT of its
cold-start level (Restart after a supply dropout, below).

REF is not held during the start (Start-up closure, below). The redesign held REF at VSS and fed
DREF while K was high, to pre-charge the REF driver's 8 pF Cc: at sf_cold the pre-charge was too
weak to charge it by the release and REF rose from zero with a 24 to 46 kHz loop, and at the fast-NMOS
cold crossings it over-charged Cc and the outputs peaked at 14 to 21 x. With the REF driver's
Cc at 1.75 pF behind its nulling resistor and a loop 2 to 4 times faster, REF follows the core from
the start, and Cc charges from IREF within about 3 us of the release.

Why the earlier start-ups failed: the first one's detector (XSN on NG against XSP on PG) had no
crossing, so the release was X's discharge, a timer, and a strong injector drove the outputs to 71 x
their final value after a 10 us ramp (Start-up settling, below). The first cuts before that failed
too (notes 6 to 8): a detector on NG alone shut the injector off too early at typical; an injector
pushing NG from VDD latched on, as it raised its own detector's pull-down; a PMOS pull-down of PG
stopped near |VTP| above VSS and could not start the core at ss, 0 C.

### Mirror array, REF driver and cascode bias

netlist/mirror_array.spice is a DT low-voltage cascode mirror: four outputs of ten stacks. A stack
is a DT cascode unit (gate = body = CB, W/L 2/0.5) over a DT bottom unit (gate = body = REF,
W/L 12/3). Only the bottoms carry matching area, so the cascodes stay small. The bottom's 36 um2
gives a pair sigma near 1.1 % in the low range, from the 1.6 mV VGS sigma of a 4/2 unit in a kit
mismatch run; its W/L of 4 keeps REF, and DREF = REF + VGS(XMF), low enough for the IREF PMOS at
0.7 V (note 14).

Every NMOS is nfet_01v8_lvt with its body tied to its gate (design review R1, R2). Transistors that
share a gate share one isolated p-well in deep n-well (tied to VDD):
- REF: the live reference bottom XBL0, the 40 output bottoms, 8 replica bottoms and half a sink
  unit;
- REF9: the nine switched reference bottoms and 4 sink units (range_sel joins REF9 to REF, or pulls
  it to VSS);
- CB: all cascodes and the replica diode XCR (the CB net is the IBIAS port);
- IREF: the follower XMF alone.

The reference leg is ten stacks whose drains are DREF, the IREF port: stack 0 in the REF well,
stacks 1 to 9 with their bottoms in the REF9 well. IREF is the same in both ranges, so an output
carries IREF x 10/10 (low range) or IREF x 10/1 (high range).

REF line driver. The follower XMF, from DREF, drives REF from VDD, so that IREF sets only channel
current and the junction current of the 49.5 units on REF comes from VDD (design review R2). At
W/L 200 its VGS is 0.25 V at 70 nA (ss, 0 C), which keeps DREF <= VDD - 5 UT; L = 0.5 reads 20 mV
more. Its sink is half a unit on REF (IREF/20 in the low range, IREF/2 in the high) and four units
on REF9 (low range only), so the follower runs near 85 nA low and 95 nA high at typical, plus the
junction current that it supplies (206 nA in all at slow_hot, high range, of which 125 nA is the
REF well's junctions: doc/runs/line_current.txt; note 13).

The loop REF -> leg -> DREF -> XMF -> REF is compensated by the MIM capacitor XCC (1.75 pF) in
series with XRZ, a nulling resistor of about 620 kOhm (res_high_po, 640 um), from DREF to REF across
the follower. What sets the loop (design review R28; Start-up closure, below): REF carries about
10 to 12 pF, not 2.5 pF, since each DT unit of W/L 12/3 presents some 0.13 pF from its gate and body
to its source and drain (0.115 pF intrinsic, 0.0175 pF of junctions) and some 50 units sit on REF; so
REF's own pole, at gm(follower and sinks) / C(REF), lies near 120 to 180 kHz at slow_cold. Without
XRZ, Cc feeds REF straight into DREF ahead of the leg: a right-half-plane zero at gm(leg) / Cc, some
80 kHz at slow_cold and 105 to 110 kHz at ss_rlow_0c with 8 pF. The two together were the "pole
between 60 and 75 kHz" that limited the margin. XRZ, larger than 1 / gm(leg), moves the zero into
the left half plane, and above 1 / (Rz Cc) the follower holds REF through Rz at no current cost;
1 / gm(leg) goes as the core's R, so Rz is of R's resistor kind (about 2 R). An Rz much larger pulls
a slow real closed-loop pole towards its zero (0.83 and 1.07 MOhm left real poles at 72 and 54 kHz).
Cut where every path from DREF to REF passes (note 53), the loop with 1.75 pF crosses at 130 to
231 kHz with 52.1 to 61.7 deg of margin over the six corners and both ranges, the low range the
lower, and 45.6 deg at ss_rlow_0c, low range (stability row of the sign-off run and make crossings,
extracted blocks); its slowest
closed-loop constant is 1.2 to 1.6 us at the cold corners, against 2.9 to 3.5 us with 8 pF. REF9,
behind range_sel's pass gate (about 266 kOhm at W/L 57 on some 2 pF), was a secondary pole near
320 kHz (180 kHz at ss_rlow_0c); the pass gate is now ten times wider.

Cascode bias. XCR, a DT diode cascode at a high current density (W/L 0.28), sits on eight replica
bottoms in the REF well; its drain and gate are the IBIAS port, the cascodes' gate line CB. IBIAS is
2.6 to 4.4 units' current over tt, slow_hot and fast_hot (line_current bench, doc/runs/line_current.txt;
3.2 to 4.1 before the core's PMOS resize), about half what the eight bottoms can carry (note 15), so
they sit in triode near UT ln 2. At about 3.8 units XCR runs at some 50 times an
output cascode's current density, about 4.5 UT more VGS, and that density ratio sets the output
bottoms' VDS, not a match of IBIAS against IREF (second review of the plan, case 1).

### Range selector

netlist/range_sel.spice decodes the RANGE pin with one inverter (RB = not RANGE). In the low range
(RANGE = 0) the pass gate XTN/XTP joins REF9 to REF, so the nine switched reference bottoms are
live, and XBN holds PGB, the sources of the core's nine switched IBIAS units, at VSS (IBIAS x1).
In the high range (RANGE = 1) XPD pulls REF9 to VSS and XBP raises PGB to VDD (IBIAS x10). Gates,
wells and sources switch, never a drain, and no node floats (design review R3). Every device that
must act at 0.7 V and 0 C is lvt: the inverter, PGB's driver (XBP W/L 40 drops under 2 mV at 1 uA)
and both pass devices, which pass 0.2 to 0.35 V (note 19). The pass gate is W/L 570 each way
(200/0.35): REF9 and its 13 units, some 2 pF behind it, are a pole of the REF loop, near 3 MHz now (1.8 MHz at ss_rlow_0c)
against 0.3 MHz at W/L 57 (Mirror array, above). In the high range, with REF9 at VSS, the off pass
gate leaks 2.5 nA from REF at fast_hot (0.25 nA at W/L 57), which the follower supplies: 1.2 % of its
current, 0.4 mV on DREF. XPD alone is standard-Vt: its gate is
the pin, at VDD when it acts, and standard-Vt leaks least from REF9 in the low range. RANGE is a
static CMOS input and must be driven to a rail.

### Layout of the mirror array

layout/mirror_array.py (gdstk, `make layout`) draws the array as 92.7 x 97.0 um: one deep n-well
under it all, an n-well ring over its edge with the VDD n-tap, n-well strips that divide four
isolated p-well islands (REF 4280 um2, REF9 757 um2, CB 1475 um2, IREF 358 um2), lvtn over every
island, and a VSS p-tap ring in the substrate outside. Every unit has its own p-tap strip tied in
local interconnect to its gate and then in metal 1 to its island's gate line (body = gate). The
REF island is a 9 x 9 array of bottoms (W/L 12/3 as two 6/3 fingers): XBL0 at the centre, the
eight replica bottoms in the ring around it, each output's ten units in point-symmetric pairs in
the next two rings (four in the 5 x 5 ring, six in the 7 x 7), and a ring of 32 dummies whose
diffusions and gate sit at REF. The CB island repeats the same map for the cascodes (W/L 2/0.5,
each above its bottom, so that every drain track runs straight up in metal 2), with dummies at
IBIAS on its ring and above the replica bottoms. The nine switched reference bottoms and the four
sink units stand in two REF9 columns beside the REF array, with their cascodes and the replica
diode XCR in two outer CB columns; the follower XMF (50 fingers of 4/1) spans the top in its IREF
island, and the 29.6 x 29.6 um MIM XCC (metal 4 = IREF, metal 3 = CCX) lies over the REF array's
lower-left units. The nulling resistor XRZ (res_high_po, 0.35 um wide, 640 um long) is a serpentine
of seven runs 0.48 um apart beside the array's left edge, on plain substrate outside the deep n-well
(its body is VSS), with the kit's poly, poly.res, psdm, npc and rpm layers and one 0.19 x 2.0 um
contact at each end; its CCX end climbs to the MIM's metal-3 plate, its REF end crosses both rings
in metal 2 to the REF bus. Magic counts a serpentine's length from contact to contact with each
bend's corner as half a square, so the script sets the runs' height from the schematic's l, and a
test checks it; Magic names the device sky130_fd_pr__res_high_po_0p35, the kit's subckt for a
0.35 um res_high_po, which the sign-off's model sections simulate as the same resistance. The
reference leg's nine REF9 bottoms sit beside the array, not around its centre: a gradient across
the array moves the low range's reference against every output alike (accuracy, not the
output-to-output match); in the high range the leg is XBL0 alone, at the centre. What that costs,
estimated from the placement table: the REF9 columns stand at x = 66.2 and 73.4 um and their
bottoms' centroid near y = 22 um, against the outputs' common centroid at (32.2, 31.8) um, some
40 um away, mostly in x. A threshold gradient of g mV/mm across the array then shifts nine tenths
of the low range's reference leg by 0.040 g mV, and every low-range output by 0.9 x 0.040 g / (n UT)
of its current: 0.11 % for an assumed 1 mV/mm, 0.55 % for 5 mV/mm (n UT = 33 mV at 27 C). The kit
gives no gradient figure; either is small against the accuracy rows' margins (8 to 9 points). The
start-up redesign left the array as drawn, so the columns were not moved. The placement
table is checked by tests/test_layout_placement.py (each output's centroid on the centre within a
tenth of a pitch, dummies closing every row and column, the islands' device counts against the
schematic; since the redraw also the MIM's size, the resistor's length and spacing, and its
contacts lying on its poly, note 41). The drawn array passes both DRC decks and LVS (117 devices,
10 ports), and its extraction (Magic, C only, 2664 fF of wiring, 3019 fF before the MIM shrank) is
what every whole-generator row simulates. REF's own extracted capacitance fell from 1202 to 754 fF
with the MIM's plate off it; CCX carries 122 fF of wiring, 75 fF of it to IREF.

### Layout of the start-up and the range selector

Each block has one gdstk script that places its devices from a table at its top and straps them
in metal 1 and 2 (layout/startup.py, layout/range_sel.py, `make layout`); the drawing primitives
that the three scripts share (layers, grid, boxes, contacts and vias with their pads, labels, tap
strips and rings, MOS fingers and gate bars, the MIM's plates, wires, the serpentine's length
arithmetic) live in layout/primitives.py, and what is placed where stays in each script. Every port
and every inner net that a bench reads is labelled on metal in the block's top cell (design review
R36): the start-up's X, W, K, KB, HOLD and LOSS; range_sel's RB.

The start-up (33.4 x 44.5 um, 1485 um2 against a budget of 3,000): at the bottom the replica's
resistor XRD, a res_high_po serpentine of eleven runs with a dummy strip above and below, between
two VSS p-tap strips on plain substrate; the substrate NMOS in one row above it; a channel that holds
the gate contacts and three metal-1 tracks; one deep n-well (666 um2) whose n-well is at VDD but for
two isolated p-well islands: the PMOS row along its bottom edge, the NG island (172 um2: the replica
XDR and XLN, DT, body = gate = NG, tapped to NG) above it, XIN above that, and beside XLP the VDD
island of XHC (9.5 um2). XDC is drawn as three fingers of 8 um under XDR's columns, so that W runs
straight up between them: the kit's PMOS models are binned at W = 7 um, and four fingers of 6 um
moved the DC trip to 0.47 at tt (note 49). The MIM XCX (X on metal 4, its top plate) lies over the
PMOS row and the NG island; XCH (HOLD on metal 4) over the serpentine. NG and PG leave on the left
edge, which faces the core.

The range selector (20.0 x 23.1 um, 463 um2 against 1,500): two rows as a standard cell is drawn,
the NMOS over a VSS p-tap strip, the PMOS in one n-well at VDD under an n-tap strip, and between them
a channel with every gate contact and the RB and RANGE tracks. The pass gate XTN over XTP at the
left, each 20 fingers of 10 um, REF9 on the 11 outer columns and REF on the 10 inner; their bands
join on two metal-2 verticals on the left edge, where REF and REF9 face the array. XTP stays: without
it the falling RANGE edge at 0.6 V took 25.1 us against 18.4 us at slow_cold, and the phase margin
moved by under half a degree (signoff sim, function and stability at slow_cold and sf_cold; the
follower alone cut, note 53).

### Wire loads and well parasitics

Both sit on port nets in the top level only (schematic only), so that a drawn block's schematic
stays clean for LVS.

netlist/wire_loads.spice holds the estimated wiring capacitance of the nets between the blocks (the
drawn array's, start-up's and range selector's own wiring comes from their extractions), from
the planned floorplan at about 0.1 fF/um of metal 1-2 at minimum width: nets between blocks 100 um
(10 fF); PG and PGB run along 28 PMOS units (30 fF); each output has 100 um of routing from the
array to its pin (10 fF). Before the array was drawn, REF and IBIAS (CB) also carried 20 fF each for
the 200 um that they span across the 4 x 10 array; that part now lies inside the drawn array and
comes from its extraction, so each keeps only its 10 fF between blocks.

netlist/well_parasitics.spice holds the isolated p-wells of the port-net wells against their deep
n-well (tied to VDD), and the deep n-well against the substrate. Each junction is a capacitor: its
capacitance at its operating reverse bias, from the kit's diode_pw2dn and diode_ps2dn at the well's
area and perimeter (.ac at 0.45 V and 0.8 V reverse, tt):

| well | contents | area, perimeter | kit junction | in the top |
|---|---|---|---|---|
| NG, the core's | the core pair, 9 units of W/L 24/6 (not drawn; the estimate of 2200 um2 less the some 24 um2 that it held for the start-up's replica) | 2176 um2, 320 um | 0.79 pF | CDNG 0.79 pF |
| NG, the start-up's | the drawn island of XDR and XLN (DT on NG) | 172 um2, 54 um | 71.7 fF | CDNGS 48 fF (Magic extracts 24.0 fF NG-VDD) |
| REF | the drawn REF island, 49.5 units and 32 dummies | 4280 um2, 268 um | 1.44 pF | CDREF 0.89 pF |
| REF9 | the drawn REF9 island, 13 units and a dummy | 757 um2, 131 um | 0.28 pF | CDR9 0.18 pF |
| deep n-well | the core's (not drawn; estimate); the array's and the start-up's (666 um2) are extracted | 2600 um2, 204 um | 0.27 pF | CDNW 0.27 pF |

Magic's extraction of the drawn array carries each island's p-well to deep n-well capacitance at
its tech file's fixed 120 aF/um2 (0.55 pF on REF, 0.10 pF on REF9), about a third of the kit's
junction model at the same bias; the top keeps only the remainder, so that the sum is the kit's
figure and nothing is counted twice (design review R18; `make well-caps`, doc/runs/well_caps.txt).
The array's deep n-well to substrate, 1.03 pF extracted, is more than the kit's diode gives for its
area, so the top keeps only the core's part. The kit's diodes
themselves stall the power-up transient in ngspice 45: the time step is too small within the first
2 us of the supply ramp, or the run slows a hundredfold (note 1). The reverse leakage that the
capacitors leave out, below 10 pA at 70 C for these areas (js = 1.5e-17 A/um2), is below 1e-4 of any
current it would load.

### Resistor fix

The kit's sky130_fd_pr__res_xhigh_po has a behavioural body resistor (r = an expression of v()).
ngspice turns it into a B-source, which drops the resbody model's TC (tc1 = -1.47e-3 - 5e-7 x
Rsheet, tc2 = 2.7e-6, tnom 25) and makes no noise: the device reads constant over temperature
(-2.47e-3/K lost at 2000 ohm/sq) and silent in .noise. Its heads (reshead, plain resistors) keep
their TC.

netlist/kit_fixes.spice defines res_xhigh_po_tc, a copy of the kit's subckt (sky130A combined
models_resistors.spice, 2021/03/04 model) with the kit's ports and parameters, that changes the body
only:
- its expression is multiplied by 1 + tc1 (T - 25) + tc2 (T - 25)^2, with tc1 from the corner's own
  sheet parameter sw_sky130_fd_pr__res_xhigh_po_rs (-2.32e-3 at res low, -2.47e-3 nominal, -2.62e-3
  at res high); temper is live in the B-source that ngspice makes;
- rnoise, vnoise and fnoise put the body's 4kT/R across it: rnoise (the body's value and TC) is
  shorted by vnoise, so it carries no DC or signal current, and fnoise copies its short-circuit
  noise current across the body. ngspice's enable_noisy_r must stay unset, or the noise doubles.

The copy cannot keep the kit's name (note 2): ngspice 45 keeps the first of two .subckt definitions
of one name ("redefinition of .subckt ... ignored"), and numparam then corrupts the kit's
parameters, so that every run with a res_xhigh_po dies with "Formula() error ... fatal error in
ngspice". The sign-off configuration lists the file as part of ptat_core's schematic. A block that
draws this resistor must map res_xhigh_po_tc to sky130_fd_pr__res_xhigh_po for LVS. The res_tc bench
checks the copy against the card's formula and against 4kT/R.

### Bench harness and what each bench prints

The benches are plain ngspice decks in benches/, run by `signoff` (signoff/biasgen.toml); the review
benches run through the Makefile's review targets. Every whole-generator deck shares one harness:
- the supply ramps from 0 through 1 Ohm, in 10 us unless the bench is about the ramp, and every node
  starts at 0 (`uic`), as at a real power-up;
- RANGE is driven through 1 kOhm with 10 ns edges;
- each output has 1 pF on its pin and a compliance source (0.5 V unless stepped) through 1 kOhm; the
  sink current of output k is -i(Vck);
- `method=gear`: the trapezoidal rule rings point to point in the pin currents (note 3); reltol 1e-4
  resolves the 0.1 % settledness check, 1e-5 differences of 1e-4 of an output;
- each figure comes from a settled transient, never an operating point: the mean over the last t_avg
  must move less than 0.1 % against the mean t_chk earlier, or the figure is not printed and the run
  fails; a transient cut short gives no figure either;
- the absolute output currents are printed, and an output outside 0.5 to 1.5 x its range's nominal
  (200 nA low, 2 uA high) gives the failing figure at once, settled or not, so that a dead,
  zero-state or wrong-range circuit never passes a ratio or a slope (design review R8).

Every window is a parameter at the top of its deck, tuned to the circuit's settling (note 16). A
figure is printed as "name = number"; a bench that writes a raw file leaves its figures to a post
script in measure/, which follows the same rules and prints nothing for a figure that it cannot
measure.

What each bench runs and prints (a `<k>` is output 1 to 4):
- **function** (rows function_tt, function_all, vdd_0v6, the stretch at vdd = 0.6): RANGE low, high,
  low again after the ramp. err_pct is the worst |I/Inom - 1| x 100 over the four outputs and the
  three settled phases (100 if any output of any phase is out of its window); i<k>_lo_na,
  i<k>_hi_na, i<k>_lo2_na are the twelve settled currents; range_up_settle_us and range_dn_settle_us
  are the worst times from a RANGE edge until every output stays within 2 % of its settled value
  (printed, unlocked: architecture, Other budgets, "range change").
- **accuracy** (iout_lo, iout_hi over an at grid of vdd x temp at three corners: 27 runs, kept
  short): RANGE low, then high, in one run; err_lo_pct and err_hi_pct as err_pct, a range at a time,
  and the eight currents.
- **compliance** (compliance_lo, compliance_hi, and the project's mismatch rows): in the low range
  the outputs sit at 0.5 V until settled, then all four step to 0.25 V; then RANGE goes high with
  the outputs back at 0.5 V, and the same step follows. measure.compliance reads compliance.raw and
  prints the settled currents at 0.5 V (i<k>_lo_na ...) and at 0.25 V (i<k>_lo_250mv_na ...) and
  err_lo_pct, err_hi_pct: the worst 100 |I(0.25 V) - I(0.5 V)| / I(0.5 V) over the outputs, from
  settled steps (design review R9). The pins sit 1 kOhm x I below their sources (0.2 mV low, 2 mV
  high), so the low step is at or just under 250 mV. It also prints the least VDS of the outputs'
  first bottom units (vds_bot_lo_mv, vds_bot_lo_250mv_mv ...; design review R4), which no row
  judges.
- **rout** (rout_hi, rout_lo, and a mismatch row): outputs at 0.4 V until settled, then stepped
  together to 0.35, 0.45, 0.375 and 0.425 V, in the low range and again in the high; since all four
  step at once, each output's figure includes what the others' steps do to the shared bias lines.
  measure.rout prints the least dV/dI at 0.4 V in MOhm, from pin voltages and sink currents, for the
  -+50 mV steps (rout_lo_mohm, rout_hi_mohm) and the -+25 mV steps (rout_lo_25mv_mohm,
  rout_hi_25mv_mohm), 0 for a range with an output out of its window; the two step sizes should
  agree within 10 % (design review R9). A DC slope at 20 MOhm is below the default tolerances, hence
  reltol 1e-6 and abstol 1e-15.
- **mismatch** (mismatch_lo: 40 fixed-seed samples at typical, statistic sigma): low range, one
  mismatch sample a run; sign-off draws the samples and takes the sigma. pair_dev_pct is 100
  (I1 - I2) / ((I1 + I2) / 2), signed, or 100 if any output is out of its window, so that a dead
  sample inflates the sigma; and the four currents.
- **line** (line_lo, line_hi): the deck steps the supply itself, so the figure is the same at every
  corner's supply. It ramps to the corner's vdd (which sets only where the start-up happens), goes
  to 0.7 V in t_edge, then holds four settled phases joined by 10 us edges: A, low range at 0.7 V;
  B, low range at 0.9 V; C, high range at 0.7 V (RANGE rises at the start of the edge from B); D,
  high range at 0.9 V. RANGE follows the supply when high (the supply times a 0/1 control with 10 ns
  edges), so it never exceeds VDD. dev_lo_pct and dev_hi_pct are the worst 100 |I(0.9 V) - I(0.7 V)|
  / I(0.7 V) over the outputs for A -> B and C -> D; the sixteen currents are i<k>_lo07_na,
  i<k>_lo09_na, i<k>_hi07_na, i<k>_hi09_na.
- **startup** (startup_settle, startup_dead, over tramp 10 us and 1 ms x hi_range 0 and 1): RANGE is
  fixed from t = 0 (the ramping supply times hi_range, so never above VDD), and the run goes on
  t_tail past the instant judged, tramp + 20 us. settle_pct is the worst 100 |I(tramp + 20 us) -
  I_final| / I_final over the outputs, with I_final the settled mean at the end; dead_outputs counts
  outputs below 10 % of nominal at the end (a surviving zero-current state); i<k>_t20_na,
  i<k>_final_na are the currents at both instants. A final output out of its window gives
  settle_pct = 100 and dead_outputs = 4. For the chain's budget it also prints
  i<k>_peak_over_final, each output's highest current after the ramp's end over its final value
  (design review R23), and vcc_end_mv, vcc_5us_mv and vcc_final_mv, the REF driver's
  V(DREF) - V(REF) (DREF is the IREF net) at the ramp's end, 5 us later and settled (R21). Each
  stage of the chain's budget is printed beside settle_pct (R29), in n UT at the run's temperature
  (n = 1.3 for PG's PMOS, 1.15 for the DT NMOS on DREF and REF; a negative figure is below final):
  vcc_end_nut, V(DREF) - V(REF) at the ramp's end against its settled value;
  release_after_ramp_us, when the kick ends (the start-up's K falling through half the supply for the
  last time) against the ramp's end; pg_release_mv and pg_release_nut, PG against VDD at that
  instant against its settled value (negative: the mirror carries more than its final current);
  ref_8us_nut, REF 8 us after the release against its settled value, printed only where that
  instant lies after the ramp's end (in a 1 ms ramp the kick ends while the supply still rises). A run whose kick never rose
  (K below half the supply throughout, as the core may start by itself in a slow ramp) prints no
  release figures, and says so.
- **dropout** (dropout_settle, dropout_dead, the project's own rows, over trise 10 us and 1 ms x
  hi_range 0 and 1): the supply ramps up in trise, settles 100 us, then drops out and returns five times,
  each return a ramp of trise and each case 80 us after the previous one's instant: 1, a 1 us fall and
  5 us at 0 V; 2, a 0.1 us fall and 0.5 us at 0 V; 3, a 10 us fall and 50 us at 0 V; 4, 50 us at 0.3 V;
  5, 2 us at 0.4 V. d<k>_settle_pct is the worst 100 |I(return's end + 20 us) - I_settled| / I_settled
  over the outputs, I_settled the mean over 2 us just before the fall, which must move under 0.1 %
  against 10 us earlier (else no figure); settle_pct is the worst over the five; dead_outputs counts
  outputs below 10 % of nominal before a fall or at the end. For the start-up's function (design
  review R37) it prints, per case: d<k>_core_nut, NG at the instant the supply starts to return against
  its settled value in n UT (n = 1.15; NG is the gate of the core's 1x side, a DT diode with its source
  at VSS), d<k>_stopped (1 below -ln 100, a hundredth of the core's current), d<k>_kick (K above half
  the supply between the return and the instant), d<k>_x_mv and d<k>_x_nut (X as the supply rises
  through 0.6 of its set value, against x_cold_mv, the same point of the cold ramp, in n UT with n =
  1.3), d<k>_x_peak_mv; x_worst_nut and no_kick_cases over the stopped cases. A 1 ms return runs with
  a 1 us step ceiling (100 ns otherwise).
- **detector** (no row; `make detector`): a script, benches/detector.py. It settles the whole
  generator from a 10 us ramp to read the core current I0 (IREF through the model's probe top),
  then sets the start-up block alone at its power-on state (X at VDD) with PG and NG from copies of
  one core side's PMOS diode and of the 1x diode carrying x I0, through unity buffers, and sweeps x
  from 0.05 to 5 in 61 log steps; it prints i0_core_na, crossings and trip_x, where the kick's gate
  K crosses VDD / 2 (design review R22). A kick off at x = 0.05, no crossing or several fail it.
- **stability** (stability): a script, benches/stability.py. The REF driver's loop lies inside
  mirror_array, so it takes the block's netlist as signoff gives it ($SIGNOFF_NETLIST: the
  schematic, or the extraction once drawn) and cuts it where every path from DREF to REF passes
  (notes 5 and 53). Found by their connections, the follower (the NMOS with drain VDD, gate IREF and
  source REF, in 50 fingers once extracted), the REF end of the Cc-Rz series (kit capacitors and
  resistors from IREF through the block's own nets) and any wire capacitor from IREF or those nets
  to REF move onto a new net REF_LPX; a loop probe between REF_LPX and REF, VLPZ (V(REF) -
  V(REF_LPX)) and ILPZ into REF, both zero at DC, closes the loop again. A netlist without the
  follower or the series branch fails the bench. A transient from a
  10 us ramp settles the generator in the range of the row's hi_range; an operating point with its
  final node voltages as .nodeset must give the same four currents within 1 % (a self-biased circuit
  has more than one operating point); two .ac runs inject Vz = 1, then Iz = 1, and measure.loopgain
  forms the loop gain (Tian) and its margin. It prints pm_deg (the least over the loops: one loop),
  ugf_khz, loop_dc_db, op_vs_tran_pct, followers_probed, compensation_probed, coupling_probed (the
  devices that the cut moved) and the operating point's four currents;
  pm_deg is 0 if an output is out of its window. Any simulation or measurement failure exits
  non-zero.
- **iq** (iq_lo: typical, 0.8 V, 27 C): low range, with the generator's VSS pin returned to ground
  through the 0 V source Vgnd. The current sunk there is the supply current plus the four output
  currents, which the pins deliver (the outputs sink from their loads, not from VDD). iq_ua is the
  mean over the last t_avg of that current less the four outputs, in uA, or 99 if an output is out
  of its window; idd_ua is the mean current from VDD over the same window, which by Kirchhoff equals
  iq_ua less the RANGE pin's current (zero when RANGE is low). The two must agree within 1 % + 1 nA,
  and iq must settle as the outputs do, or no figure is printed (a self-biased circuit:
  architecture, Quiescent current).
- **array** (array_compliance, on the mirror array alone): the compliance bench's steps, with IREF
  (200 nA in both ranges) and IBIAS (100 nA low, 1 uA high: architecture, Dynamic threshold and the
  body current) fed by current sources behind 1 GOhm and 50 fF, a PMOS mirror output's impedance;
  IBIAS steps with RANGE (1 us edge), and range_sel joins REF9 to REF or holds it at VSS as in the
  generator. measure.array prints each range's compliance figures and compliance_pct, the worse of
  the two.
- **open_output** (no row; design review R12, run by `make crossings` at the 70 C corners): in each
  range all four sources at 0.5 V until settled, then OUT4's source at 0 V (an unused output left at
  ground: its cascode drains forward-bias into CB) until settled; RANGE then rises (10 ns edge) with
  OUT4 back at 0.5 V and the two phases repeat. Per range (lo, hi): i<k>_<r>_na, the four outputs at
  0.5 V; i<k>_<r>_open_na, outputs 1 to 3 with OUT4 at 0 V (i4_<r>_open_na, OUT4's own current into
  ground, is printed, not judged); shift_<r>_pct, the worst 100 |I(OUT4 at 0 V) / I(all at 0.5 V) -
  1| over outputs 1 to 3, or 100 if any judged output is out of its window. A range with an
  unsettled phase prints no shift.
- **core** (review, design review R1 and R5; `make review-core` at each corner, recorded in
  doc/runs/core.txt and the design review table): the whole generator, since the core needs its
  start-up and its loads; low range to 120 us, then high to 220 us, read settled from device probes
  (which need `signoff sim --schematic`): kside_vds_mv, V(PG) - V(RK), and iref_vsd_lo_mv,
  iref_vsd_hi_mv, VDD - V(IREF), each at least 4 UT at 0.7 V (R1); four_ut_mv, 4 kT/q at the run's
  temperature; icore_na, the 1x side's channel current; vr_mv, V(RK); ut_lnk_mv, UT ln 8;
  n_eff = vr_mv / ut_lnk_mv, the pair's effective slope factor (1 for an ideal DT pair); iref_na,
  the reference current read from I(OUT1) in the low range; iref_a_vsd_hi_mv and iref_b_vsd_hi_mv,
  the IREF unit's lower and upper devices' VSD in the high range (the self-cascode's split of DREF's
  headroom, design review R27). After the high range it pulls 1.5 nA out of PG for 60 us (some
  0.7 mV, 0.02 n UT: small signal) and prints PG's closed-loop constant pg_tau_us, from the decay
  between 30 % and 3 % of PG's settled change, the closed-loop conductance pg_g_us = 1.5 nA / dV(PG),
  and pg_c_pf, their product: C(PG) as the core's loop sees it (design review R24, R25).
- **line_current** (review, design review R2 to R4; `make review-lines` at tt, slow_hot and
  fast_hot, recorded in doc/runs/line_current.txt and the design review table): the same two phases
  and probes. Each DT device forward-biases its source (and drain) junction by its own VGS, and the
  sum over a well is the junction current its gate line must feed. Per range (_lo, _hi): jref_na,
  the REF well's junction current (leg, outputs, 8 replica bottoms, sink); ifol_na, the follower's
  drain current, which feeds it; jref_pct, jref over IREF, which an undriven REF would lose (R2);
  jref9_na and v_ref9_mv (R3: REF9 joined to REF in the low range, at VSS in the high); jcb_na, the
  CB well's junction current (all cascodes and the replica diode); icr_na, the replica diode's
  channel current, and jcb_pct = jcb / (jcb + icr), the share of IBIAS that the cascode junctions
  take (R4: at most half); jng_na and jng_pct, the core pair's junction current and its share of the
  1x side's current; vds_bottom_mv, the VDS of OUT1's first bottom unit at a 0.5 V pin (R4).
- **res_tc** (review, design review R14; `make res-tc`, doc/runs/res_tc.txt): R(T)/R(27 C) at 0 and
  70 C of res_xhigh_po_tc, res_high_po and their series composite (the core's R and sizes) against
  the card's formula written out in the deck, and .noise of each against 4kT/R; the kit's own
  res_xhigh_po is measured beside them, to show what the fix restores. The deck steps the
  temperature itself (0, 27, 70 C), so the corner's temperature does not apply; its sheet
  resistances do (res high: xhigh_po 2300, high_po 370 ohm/sq). Figures: <dev>_ratio_<T>c
  (simulated), <dev>_card_<T>c (formula), <dev>_dev_pct_<T>c (simulated over formula - 1, in %),
  <dev>_abs_dev_pct (R at 27 C against the formula), <dev>_noise_ratio (noise density over 4kT/R at
  27 C), <dev>_noise_fa and <dev>_4ktr_fa (fA/rtHz), xhigh_kit_ratio_<T>c, and worst_dev_pct and
  noise_dev_pct, the worst of them, for a row's max.
- **gmid** (`make gmid`): benches/gmid/make_tables.py writes a sweep deck per corner, runs it and
  writes the gm/ID tables of benches/gmid/ and their summary, doc/gmid.md.
- **noise** (no row; `make noise` at tt, recorded in doc/runs/noise.txt): a script,
  benches/noise.py, on model/noise.py. Per range it settles the generator from a 10 us ramp to
  150 us, takes the operating point with every node .nodeset to its settled voltage (its four
  output currents within 1 % of the transient's, or the run fails: op_vs_tran_lo_pct,
  op_vs_tran_hi_pct), then runs `.noise` of each output's sink current, read from its compliance
  source by a noiseless 1 V/A current-controlled source, from 0.1 Hz to 1 MHz (20 points a
  decade), with the harness resistors noiseless. Per range: in_<r>_10hz_pa, in_<r>_1khz_pa,
  in_<r>_100khz_pa (pA/rtHz, the worst of the four outputs), in_<r>_rms_pa (pA rms over 1 Hz to
  100 kHz, band_f1_hz and band_f2_hz), in_<r>_hand_pa (the hand estimate of the white part) and
  iout_<r>_na. A density at 1 kHz more than ten times from the hand estimate, a log that names
  KLU or lacks Sparse 1.3, or any failed run or measurement exits non-zero (Output noise, below).

### Output noise

The output current noise is an estimate from ngspice's `.noise`, small-signal at the operating
point, since ngspice makes no noise in a transient; `make noise` runs the noise bench at tt
(0.8 V, 27 C) on the schematic core, start-up and range selector with the extracted mirror array
(doc/runs/noise.txt). The band of the rms figure is 1 Hz to 100 kHz. The operating points agree
with the settled transients to 5.4e-5 % (low range) and 0.0029 % (high), and the four outputs'
spectra agree within 0.05 % over the band. Each output:

| range | 10 Hz | 1 kHz | 100 kHz | rms, 1 Hz to 100 kHz | hand estimate (white) |
|---|---|---|---|---|---|
| low, 186.2 nA | 1.60 pA/rtHz | 0.748 pA/rtHz | 0.454 pA/rtHz | 179 pA (0.096 % of the output) | 0.64 pA/rtHz |
| high, 1855.8 nA | 27.9 pA/rtHz | 6.94 pA/rtHz | 3.12 pA/rtHz | 1.48 nA (0.080 %) | 5.9 pA/rtHz |

The spectrum is flicker noise below some 40 Hz (low range) and 150 Hz (high), flat to a few kHz
and falls above 10 kHz, where the core and the REF loop run out of bandwidth; most of the rms
comes from above 1 kHz (low range: 26 pA rms from 1 Hz to 1 kHz, 177 pA from 1 to 100 kHz).
The hand estimate (model/noise.py) takes every channel in weak inversion as shot-like, 2 q I:
in the beta multiplier each device's noise moves the core current by 1 / ln K of itself and R's
4kT/R moves it fully, IREF doubles the core's noise, the reference leg is copied M = 1 or 10
times, so S_out = 2 q I_out (5.77 M + 1); the simulated density at 1 kHz is 1.17 to 1.18 times
it in both ranges. The high range is the noisier by the mirror's 1 : 10, which multiplies the
reference leg's and the core's noise with the current.

R's thermal noise is in the estimate: res_xhigh_po_tc makes the 4kT/R that the kit's behavioural
body lacks, and res_high_po its own, both within 0.0006 % of 4kT/R at every corner (Resistor
fix; make res-tc). Direct ngspice runs of the bench's tt decks with R made silent (res_xhigh_po_tc
without its noise copy, res_high_po replaced by a noiseless plain resistor of its 521 kOhm at the
operating point) lowered the 1 kHz density to 0.669 pA/rtHz (low) and 6.08 pA/rtHz (high): R
makes 20 % and 23 % of the output's noise power there, against 27 % and 31 % by the hand
estimate at the core's n_eff = 1.10 (V(RK) = 59.1 mV over UT ln 8). The same runs with a noisy
plain resistor in place of res_high_po gave the bench's spectrum within 0.006 %, and with the
harness resistors noisy the low range's rms moved by 4e-6 of itself. What the estimate leaves
out: the core, start-up and range selector are schematics with estimated wire loads, and the
extraction is capacitance only, so no wiring resistance adds noise.

### Model

model/ is a Python model of each output current against supply, temperature, output voltage,
corner and range, written as its equations (model/equations.py):

    I_core(T) = n_eff(T) (k T / q) ln K / R(T) (1 - e_j(T)),   K = 8
    R(T)      = R_x (1 + a_x dT + b_x dT^2) + R_h (1 + a_h dT + b_h dT^2),   dT = T - 27 C
    n_eff(T)  = n_0 (1 + n_1 dT),   e_j(T) = e_j27 exp(dT / T_j)
    I_out     = m_p I_core(T) M_r(T) (1 + s_r (VDD - 0.8 V)) g_r(V_out) / g_r(0.5 V),   m_p = 1
    M_r(T)    = M_r0 (1 + c_r1 dT + c_r2 dT^2)
    g_r(V)    = (1 + (V - 0.5 V) / (I_r r_out_r)) (1 - exp(-(V - V_sat_r) / V_knee_r))

e_j is the share of the core's current that the DT pair's body junctions take: the 1x diode's body
current J_1 costs the pair's gate-source difference J_1 / ln K of the current, and the K side's
source junctions J_2 feed R beside the channels, so e_j = (J_1 / ln K + J_2) / I_P, read from the
kit's junction currents of XM1 and XM2_* (BSIM4's ibs). K and m_p are the design's unit counts;
every other parameter comes from a block run at the corner, made by the model bench
(benches/model.py, model/blocks.py) in its own run folder:
- core: ptat_core with its start-up and range_sel, loaded by the mirror array (its next stage)
  with every output at 0.5 V, from a 10 us ramp, low then high range, at 0, 14, 27, 42, 56 and
  70 C and 0.8 V; IREF and IBIAS through 0 V probes between core and array. The two resistor
  sections of ptat_core sit beside it alone, fed 200 nA (the res run: R_x, a_x, b_x, R_h, a_h,
  b_h by least squares). From the same runs: e_j from the junction currents (e_j27, T_j, a
  log-linear fit weighted to the hot end), n_0 and n_1 (a fit: n_eff = I_P R / (UT ln K (1 -
  e_j)) with I_P = IREF / m_p), and M_r0, c_r1, c_r2 (output over IREF, quadratic in T).
- line: the core run at the corner's temperature at 0.7 and 0.9 V; s_r is the outputs' step over
  0.2 V and the 0.8 V current.
- knee: the mirror array and range_sel alone, IREF and IBIAS fed from current sources through 10
  and 1 GOhm at the core run's currents of the corner, every output swept from VDD to 0 in 10 mV
  (.dc: the array alone has one operating point); r_out, V_sat and V_knee by Gauss-Newton over
  the points that carry at least 30 % of the 0.5 V current, up to VDD - 0.1 V.
A fit whose residual exceeds its bound, or which does not converge, fails the bench; so does any
run, read or missing figure. The bench then runs the whole generator, as the benches run it, at
three points the fit did not use: 0.75 V with outputs at 0.3 V at the corner's temperature and at
the far end of 0 to 70 C, and 35 C at the corner's supply with outputs at 0.7 V, and prints
err_lo_pct and err_hi_pct, the worst |model / transistors - 1| over the four outputs and the
points (rows model_lo, model_hi), with every current it compared. It writes its parameters to
params.json in its run folder; `make model-params` keeps those of the last sign-off in
model/params/ (generated files), which `python3 -m model current` and the datasheet read.

The model carries the mismatch spread of `make model-spread` (bench accuracy at tt, 0.8 V, 27 C,
100 fixed-seed samples, every device mismatched, both ranges; doc/runs/mismatch_ranges.txt):
sigma_abs, the spread of a sample's mean output, and sigma_oo, each output's spread about its
sample's mean. A chip meets the 35 % window when its four outputs stay inside it over 0.7 to
0.9 V and 0 to 70 C; the bench prints that yield at each corner (yield_lo_pct, yield_hi_pct; a
model figure, no row). The output noise is the `.noise` estimate above, not a fitted term.

Figures (signoff run, extracted array; the model bench at each of the six corners; Model, in the
README, for the table): model_lo worst 0.56 % (sf_hot), model_hi worst 0.75 % (sf_hot), against
3 %. The largest errors are in the high range at the 35 C, 0.7 V out point, where the model's
line and knee terms, taken at the corner's temperature, meet a temperature off the core runs'
grid. n_eff comes out at 1.10 at tt (n_0, with n_1 = -4.0e-4 /K): the DT pair's slope factor,
now at the doubled current density of a core at IREF, with the IREF mirror's systematic error in
it. e_j is 0.15 % at 27 C and 2.2 % at 70 C at tt.

## Simulator and kit

1. **The kit's well diodes stall the power-up transient.** With `diode_pw2dn` on the NG well the
   run stopped at 28 ns ("timestep too small", node vsup#branch); on the REF well, with the wire
   loads present, a 30 us run did not end in 5 minutes. The operating point at VDD = 0 with that
   diode also converged to NG = 0.44 V, which no passive circuit can do. The cause is the
   diode's series resistance (about 0.2 Ohm at 4200 um2), a stiff internal node: one such
   diode alone needed 15,612 time points (4,054 rejected), against 2,015 with it at zero. Fix:
   `netlist/well_parasitics.spice` carries each well junction as its capacitance at its operating
   reverse bias, taken from the same kit diode in an `.ac` run; the leakage it drops is below
   10 pA at 70 C. Every bench starts with all nodes at 0 (`uic`), as a real power-up does.
2. **res_xhigh_po loses its TC in ngspice** (design review R14): its body is a behavioural
   resistor. A corrected copy under the kit's own name, given in `[spice] include`, is ignored
   ("redefinition of .subckt"), after which numparam corrupts the kit's parameters and every run
   dies ("Formula() error"); a copy nested inside a listed cell's file is stripped by the
   sign-off tool, and the TC is then lost with no error. Fix: `netlist/kit_fixes.spice` defines
   `res_xhigh_po_tc` (the kit's subckt, body times 1 + tc1 (T - 25) + tc2 (T - 25)^2, tc1 from the
   corner's sheet parameter, and the body's 4kT/R noise, which the behavioural body lacks) and is
   listed as part of ptat_core's schematic. The res_tc bench holds it to the card's formula
   within 0.0008 % at 0 and 70 C (make res-tc, doc/runs/res_tc.txt).
3. **Trapezoidal ringing.** The IREF branch current read 140 nA and 219 nA on alternate time
   points of a settled high-range run (typical, 0.9 V) while every node voltage stood still to
   four digits; the pin currents of the compliance and rout benches alternated by 2e-11 A. Fix:
   `method=gear` in the sign-off configuration's `[spice] options`.
4. **A BSIM4 bin that fails its own check.** pfet_01v8 at W/L 0.42/20 stops the ss runs with
   "Pclm = -0.001 is not positive". Fix: L = 10 for the start-up's weak device of that size (a
   later start-up, the PMOS-copy comparator, has no such device: its weak XSP is pfet_01v8_lvt 2/8).
5. **A loop probe at a port broke no loop.** The REF driver's loop (leg, DREF, follower, REF)
   lies inside mirror_array, so a probe between ptat_core's IREF and mirror_array's IREF measures
   only the core's output impedance. Fix: the stability bench is a script that moves the
   follower's source onto a new net in the netlist that it is given and puts the probe there
   (benches/stability.py); it also works on an extracted netlist. That cut left the Cc-Rz branch
   closed (note 53).

## PTAT core and start-up

6. **Start-up detector on NG alone.** It shut the injector off when NG passed about 0.2 V; at
   typical a half-started core sits there for 30 us (it creeps up at a rate of I/C with nA and
   pF), and at ff, 70 C the running core's NG is 0.20 V itself, so no threshold serves both.
7. **Injector pushing NG latched on.** Pushing NG from VDD also raised the detector's pull-down,
   which held X low and the injector on: 2.5 times the nominal current at tt, sh and fh.
8. **PMOS pull-down of PG could not start the core at ss, 0 C, 0.7 V**: it stops at |VTP| above
   VSS, where the core's PMOS still conduct nanoamps; the low range stayed dead 95 us.
9. **Standard-Vt injector could not start the core at ss, 0 C**: X at 0.41 V against a 0.55 V
   threshold. Fix for 6 to 9: `netlist/startup.spice` compares a PMOS copy of the core current
   with a plain NMOS on NG (both grow with the core current, the NMOS slower), holds X at VDD by
   a MIM capacitor through any ramp, and pulls PG down with an lvt NMOS.
10. **Kick too short for a large PG.** With the mirror's units at L = 8 (3200 um2 of gate on PG)
    a 50 fF hold capacitor and a W/L 2 injector ran out before the core started; the run sat at
    3 nA. Fix: 200 fF and W/L 8.
11. **Switched IBIAS units leaked at ff, 70 C.** The lvt mirror there runs at VSG = 74 mV, so a
    unit with its gate pulled to VDD still carried a third of its on current: IBIAS was 2.6 times
    its low-range value, the replica bottoms saturated, CB rose to 0.66 V and the bottoms' VDS to
    0.43 V. Fix: the nine units are switched at their sources (PGB driven to VDD or VSS by
    range_sel), which turns them off by 0.4 V at every corner.
12. **Line regulation.** The output moved 18 % from 0.7 to 0.9 V with L = 1 mirror units, 6.5 %
    with L = 4, 5.3 % with L = 8 (slow, cold, high range). Fix: self-cascode units (W/L 50/8
    under 50/2), 4.0 % there and 2.9 % at typical; the pair went to W/L 24/6 against DIBL.

## Mirror array

13. **REF driver's loop rang in the low range at slow, cold** (output swinging 45 to 577 nA):
    the follower's sink scaled with the range (5 units: 0.9 uA in the high range), the REF9 pass
    gate's resistance with the REF9 well made a pole inside the loop, and a 3 pF capacitor on DREF
    alone damped too little. Fix: the sink is half a unit on REF and four units on REF9, the pass
    gates are 10 times wider, and a MIM capacitor across the follower (DREF to REF) adds
    gm(leg) x Cc to the damping; the stability bench read 59 to 64 degrees at every corner on the
    schematic and 61.0 to 65.7 degrees on the extracted array, both with the follower alone cut
    (note 53).
14. **DREF too high at 0.7 V.** At slow, cold in the high range DREF reached 0.67 V, the IREF
    PMOS lost saturation and the output read 44 % low. Fix: bottoms at W/L 4 (12/3) for a lower
    REF, the follower at W/L 200 and its sink at half a unit: DREF 0.555 V, the IREF PMOS 145 mV
    (6 UT) from VDD (doc/runs/core.txt).
15. **The replica's ratio moved with the IBIAS units' length.** With the core's units at L = 8
    and the IBIAS units at L = 1, IBIAS came out at IREF/2 and more, past the five replica
    bottoms' capacity: CB rose and the bottoms' VDS reached 0.37 V at typical. Fix: W/L 4/1
    units, IBIAS 3.2 to 4.1 units' current over corners; that filled the five replica bottoms to
    82 % at fast_hot, so there are now eight (about twice IBIAS), with the diode cascode at W/L
    0.28 (bottoms' VDS 104 to 158 mV).

## Benches

16. **Plateaus too short.** The low range rings for about 20 us after a compliance step, and at
    slow_hot the generator starts about 40 us after the ramp ends; the settled-plateau check of
    measure/steps.py refused those runs. Fix: the plateaus are parameters at the top of each deck,
    lengthened until every corner settles.
17. **A dead corner voided the compliance run instead of failing it**: the unsettled bottom-VDS
    note stopped the script first. Fix: an output outside 0.5 to 1.5 x nominal gives the failing
    figure before any settle check; the VDS is a note only.
18. **A high-range rout plateau too short under mismatch.** With eight replica bottoms, four of
    the ten mismatch samples at typical still moved 1.2e-11 A over the last 10 us of a high-range
    step (1.07e-11 A allowed: 1 % of the step's current change), so rout_hi_mismatch gave no value
    there. Fix: 100 us after the RANGE edge and 80 us a step in the high range.

## Range selector

19. **A RANGE edge took 30 to 80 us at cold** (design review R15). range_sel's inverter was
    standard-Vt (nfet_01v8 0.42/0.5, pfet_01v8 0.84/0.5) and so was PGB's pull-down (nfet_01v8
    1/0.5). At 0.7 V, ss, 0 C a pfet_01v8 at VSG = 0.7 V is barely on: after RANGE fell, RB rose
    at about 8 mV/us and reached 0.66 V 30 us after the edge, PGB stayed high and the outputs
    held the high range; the function bench read range_dn_settle_us 38.8 at slow_cold and 81.8
    at sf, 0 C, 0.7 V, where the last low phase did not settle and err_pct was not printed
    (schematic, `signoff sim` and `make crossings`). At sf, 0 C the same slow RB pulsed PGB back
    up 25 us into a 10 us supply ramp (startup settle_pct 200.9 % in the low range). Fix: the
    inverter and PGB's pull-down are lvt (1/0.5, 4/0.5, 4/0.5): every RANGE edge now settles
    within 16.5 us at every corner and crossing (slow_cold 15.3 / 16.3 us up / down on the
    extracted array), against phases of 70 to 90 us.

## Layout and extraction

20. **Magic's full rules found 3624 markers that KLayout's deck did not** (licon.9 with psdm.5a:
    poly contact to P-diffusion under 0.235 um). The p-tap strips of the bottom units sat 0.22 um
    from the poly contacts, drawn to licon.14's 0.19 um; Magic counts a p+ tap as P-diffusion.
    Fix: the tap strips, the follower's fingers and its poly bar moved up 0.03 um (0.25 um), and
    the REF9 and IREF islands' tops with them; both decks now report zero.
21. **Magic's p-well capacitance is a third of the kit's junction model.** The plan was to drop
    the top's REF and REF9 well capacitors once the extraction carried them (design review R18).
    Magic extracts the p-well to deep n-well at its tech file's fixed 120 aF/um2: 547 fF on
    REF-VDD and 96 fF on REF9-VDD, where the kit's diode_pw2dn at the drawn islands (4280 um2,
    268 um; 757 um2, 131 um) gives 1436 fF and 281 fF at 0.45 V reverse. Dropping CDREF would
    have lost 0.89 pF on REF, making the REF loop and start-up look faster than the kit predicts.
    Fix: the top keeps the remainder (CDREF 0.89 pF, CDR9 0.18 pF); `make well-caps` recomputes
    it from the layout and fails if the netlist's values drift more than 5 % from it.
22. **The NG well was estimated from an older core.** Its capacitor assumed 9 units of 8 x 4 um
    (500 um2, 0.19 pF); the pair is 9 units of W/L 24/6, about 2000 um2 of well, 0.69 pF by the
    kit's junction model. With the true figure start-up after a 10 us ramp got slower: on the
    extracted array, slow_hot went from 14.0 to 50.6 % (low range) and 14.2 to 61.8 % (high),
    fast_hot from 3.6 to 25.0 %, tt from 7.9 to 8.3 %; no output stays dead and every 1 ms ramp
    still meets the row (signoff run). The row stays open (Start-up settling below): the kick and
    the core's relaxation are set by the node capacitances, which the redesign must take as they
    are.
23. **The array's vertical NPNs, from the drawn source areas** (design review R13; an estimate,
    not a failure). The kit's npn_05v5 (W1L1, 70 C, collector at 0.8 V) carries 4.5 pA/um2 of
    emitter at VBE 0.25 V, 17 pA at 0.30 V, 82 pA at 0.35 V and 0.41 nA at 0.40 V. In a
    schematic slow_hot run REF is 0.21 V (low range) and 0.28 V (high), CB 0.37 V and 0.48 V, an
    output bottom's drain 0.10 V and 0.12 V. A cascode's source (0.58 um2 drawn) is an emitter at
    VBE 0.27 V and 0.36 V: 4 pA and 58 pA, which flow from VDD into its bottom's drain and leave
    the output that much short: 0.02 % of a low-range unit's 17.5 nA, 0.03 % of a high-range
    unit's 172 nA. A bottom's sources (1.74 um2 a unit) sit at VSS with VBE = REF: 3 to 12 pA a
    unit straight from VDD to VSS, through no output. The follower's source (REF) under IREF is
    at VBE 0.19 V: about 50 pA into REF, which the follower drives anyway. All are below 1 % of
    any budget, so none is added to the netlists.

24. **A fast supply ramp woke the start-up's detector through NG's well** (crossings sf and ss
    with res low at 70 C, 0.7 V, after note 22 gave NG its true 0.69 pF of well junction to VDD).
    NG, the DT pair's gate and p-well, has little capacitance to VSS (its gate-to-body part is
    shorted by the DT tie), so a 10 us ramp coupled it up with the supply: at the ramp's end NG
    read 0.21 V, a running core's own level at sf, 70 C. The start-up's XSN (on NG) then
    discharged X 20 us into a core that carried 11 nA, the kick ended, and the core crept up on its
    own for 100 us: the function bench's first low phase and the compliance bench's first plateau
    did not settle, and the startup bench found no settled final value (no figure at sf_70c;
    settle_pct 92 to 94 % at ss with res low, 70 C; make crossings, extracted array). Fix: a 1 pF
    MIM from NG to VSS in ptat_core (XCN) splits the ramp's coupling; the crossings settle again
    (startup after a 10 us ramp 9.6 % at sf, 70 C, the open row's level) and slow_hot's 10 us
    settle is back to 15.5 % from 61.8 %. Kept as the corner sf_hot, with sf_cold (note 19), in
    the sign-off configuration (row function_sf).

## Planted faults

25. **A start-up that never kicks is not a dead circuit.** With the start-up's hold capacitor on
    VSS instead of VDD (or the injector's source on VDD), X never rises and the injector never
    acts, yet the core still starts by leakage: with 1 ms ramps at tt, slow_hot and fast_hot, and
    within the run at fast_hot after a 10 us ramp (startup_dead 0 there). Such a fault would not
    fail startup_dead at every corner. The planted fault is instead a wiring slip that holds the
    core off: the injector's drain on NG instead of PG (tests/faults/startup_injector_on_ng.patch),
    which leaves every output dead after a 10 us ramp at all four corners.

## Output noise

26. **`.noise` aborted twice in bring-up runs.** A test deck whose input source had no AC value
    stopped with "Noise input source v1 has no AC value", "doAnalyses: ac input not found" and
    "noise simulation(s) aborted", and every `write` after it failed. The noise bench's deck, run
    with `.options klu` in place of `.options sparse`, stopped with "Noise simulation is not (yet)
    supported with 'option KLU'" and ngspice exited 1; without any option ngspice 45 uses Sparse 1.3
    (KLU is optional, selected by `option klu`: ngspice release notes, Ngspice-42). Fix: the
    supply source, which is the analysis's input source, carries AC 1 (it moves no output noise);
    every noise deck sets `.options sparse` after its last include (a header with `.options klu`
    then still runs on Sparse 1.3), and model/noise.py fails a run whose log names KLU, lacks
    "Using SPARSE 1.3 as Direct Linear Solver", or reports an error or an aborted analysis.

## Model

27. **The model bench's first runs gave no figure.** The first core deck averaged `-i(vc1)` in
    `meas`, which ngspice refuses for an expression ("meas ... failed!"), and echoed empty
    figures; the reader stopped at "no figure io1_lo". The first knee run read the outputs' sum
    as i(Vc), which is negative for a sink, and the fit stopped at "no current at 0.5 V". Fix:
    each sink current is a vector (`let ik1 = -i(vc1)`) before it is averaged, and the knee
    reader negates i(Vc); both stops came from the bench's own checks, which are kept.
28. **The faulty copy of make fault-model had no spread record.** The target builds its copy
    with `git archive HEAD`, and the first run came before doc/runs/mismatch_ranges.txt was
    committed; the model bench in the copy stopped at "no spread record" after printing its rows,
    and the record said exit 1. Fix: the record is committed; a failed run now writes a FAILED
    line into doc/runs/fault_model.txt as well as its exit.

## Start-up redesign

29. **The comparator's resistor broke every run.** The first cut of R' used res_xhigh_po_tc, and
    netlist/kit_fixes.spice was listed under the start-up's schematic as well as under ptat_core's:
    ngspice read the subckt twice ("redefinition of .subckt res_xhigh_po_tc, ignored"), numparam
    then failed ("Formula() error") and all 24 start-up runs stopped (note 2's trap). Fix: R' is
    res_high_po alone, 318 um for R's 295 kOhm; its TC of +5e-4/K against R's near zero moves the
    trip point about 2 % over 0 to 70 C.
30. **lvt PMOS at short L leak tens of nA at ff, 70 C.** A current-mode kick (the replica's excess
    mirrored by lvt PMOS of L = 0.5 into a diode, then x 25 into the injector) stayed on at
    fast_hot and held the core at 3.4 x: at VSG = 0 an lvt PMOS of W/L 8.4/0.5 carries 28 nA there,
    of 0.42/0.5 7 nA, of 8.4/2 1 nA (DC runs at fast_hot). Fix: no mirror from a node that sits
    near VDD; the comparator drives a two-inverter chain of L = 1 devices, and the pre-charge's
    PMOS are stacked at L = 2.
31. **A comparator at a twentieth of the core current ended the kick about 1 us late.** W, with
    some 20 fF on it, moves at the copy's excess over the replica, a few nA at the crossing, so the
    injector ran on for about 1 us at 2 to 3 uA and the outputs overshot (Start-up settling, attempt 2). Fix: the copy
    and the replica at full scale, powered only while X is up (XSW), so W moves in about 0.1 us and
    the comparator costs no current once the start is over.
32. **The detector bench's first transfer was the kick loop, not the comparator.** With PG and NG
    set by diode copies carrying x I0, the block's own injector and NG lift moved them, and K
    settled at 0.48 V (tt) over a range of x. Fix: the diode copies' voltages reach the block
    through unity buffers; the transfer then crosses once at every corner.
33. **A boost sink on REF moved the core.** A DT NMOS on NG sinking from REF while X was up (to
    keep the follower on) drew its body junction's current from NG: the core read 2.3 % high at
    20 us while it was on, and drifted back as X emptied. A plain device did not help the REF loop.
    It was dropped; REF is held at VSS during the kick instead (Start-up settling, attempt 4).
34. **The planted faults no longer applied.** The start-up's and ptat_core's patches named lines
    that the redesign changed, and the faults check failed with "1 out of 1 hunk FAILED". Fix: the
    start-up fault aims at the new injector (its drain on NG), the ptat_core fault at the new IREF
    mirror (one unit at the core units' W = 60, IREF 0.86 x), and a third fault plants a slip in
    the new REF clamp (gated by KB, not K). Two other re-aims of the ptat_core fault were tried and
    dropped, both caught by iout_lo: one IREF unit at the core units' L = 8 (IREF 1.2 x) made the
    model bench's own fit refuse the faulty core ("n_eff's rms residual 0.00214 above 0.002" at
    slow_cold: the longer unit's ratio moves with temperature), and one unit left out (IREF half)
    left the model bench's high-range core run unsettled in its window; in either case no model
    figure could show the fault. The narrow unit keeps the ratio flat in temperature and moves
    n_0 alone.

## Start-up closure

35. **The REF loop's margin was set by a right-half-plane zero and REF's own 10 pF** (every margin in
    this note read with the follower alone cut, note 53). The two-node
    equation of the loop (REF 2.5 pF) predicted 85 deg against 64.5 deg measured, and with Cc halved
    and the sinks doubled the margin fell to 44 to 46 deg (design review R28). Loading the
    candidates one at a time at slow_cold and ss_rlow_0c, low range (stability bench, schematic
    array): the pass gate made ideal moved the margin by +1.7 and +4.9 deg, CB frozen by 200 pF by
    +0.9 and +1.4, the follower's junctions removed or 0.5 pF on DREF by less than 0.5; a resistor
    in series with Cc (100, 200, 400 kOhm) by +8 to +38 deg. Cause: Cc carried REF's signal into DREF
    ahead of the leg, a zero at gm(leg) / Cc in the right half plane (80 kHz at slow_cold, 105 to
    110 kHz at ss_rlow_0c with 8 pF), and REF carries 10 to 12 pF (0.13 pF a DT unit), so its own
    pole lies at 120 to 180 kHz; REF9 behind the pass gate was a third pole, near 320 kHz (180 kHz at
    ss_rlow_0c). Fix: Cc 1.75 pF with a 620 kOhm nulling resistor of R's kind in series, and the
    pass gate ten times wider (Mirror array; Start-up closure, attempt 1).
36. **The IREF leg alone could not bring PG to 3.5 us.** PG carried 12.5 pF as the core's loop saw
    it at slow_cold (10.25 pF of its own): 4.8 pF the sides, 4.4 pF the IREF leg, the rest NG's lag
    (NG 4.4 pF, through the 1 pF XCN and its well). With the IREF leg's gates driven from an ideal copy
    of PG (an edited scratch netlist) PG still took 3.87 us; a quarter-area IREF leg (42/6 over
    42/1) reached 4.4 us and cost line_hi 4.77 % at sf_cold. Fix: every unit of the mirror smaller, as
    three identical self-cascode units of 63/5 over 252/1: a strong b at a quarter of the area holds
    line better than a long a (75/6 over 300/1 read line_hi 3.88 % where 2 x 42/6 over 42/1 read
    4.77 %). PG 1701 um2, 7.0 pF, 3.37 us at slow_cold (Start-up closure, attempt 2).
37. **A comparator tripping at a tenth of the core current ended the kick by W's delay.** A replica
    of W/L 8 (in place of 33) ended every kick nearest to the final current and every 10 us ramp
    within 0.17 % (Start-up closure, attempt 3), but its DC transfer crossed at 0.06 to 0.11 of the
    core current, below the detector bench's 0.05 at slow_cold and fast_hot ("the kick is off at
    x = 0.05"): the kick ended on W's delay after a crossing far below final, a timer again, which
    design review R22 rules out. Fix: W/L 27, in R22's window at 0.60 to 0.71, with the kick slowed
    so that W's delay carries PG only a little past final (note 38).
38. **The redesign's kick, on the smaller PG, ended up to 2 n UT past final.** XI (L = 0.7) pulled
    PG's 7 pF at some 0.26 V/us, and W crosses its inverter 0.1 to 0.3 us after the DC crossing: the
    kick ended 0.4 to 1.9 n UT past the final current with a replica of W/L 33 (seven corners, low
    range). Fix: XI at L = 4 (some 0.1 V/us), the replica at W/L 27, and XIN at L = 16 so that NG does
    not lead at hot (design review R30): -1.2 to +0.2 n UT at the release (Start-up closure,
    attempt 4).
39. **A resistor pre-charge of Cc without the clamp over-drove the low range.** 1 MOhm (high_po)
    from VDD into DREF through the two stacked switches while K was high put V(DREF) - V(REF) within
    1.5 n UT of settled at the ramp's end at the cold corners, but the extra current ran through the
    leg: outputs peaked at 9.4 x (tt, low range), DREF fell below REF at tt, and slow_cold's low
    range read 22.8 % at 20 us (Start-up closure, attempt 5). Dropped: REF is left to follow the core,
    and the faster REF loop charges Cc from IREF after the release.
40. **The planted faults no longer applied, and one had lost its part.** The IREF leg's second unit
    XPR_1 was gone, the injector's line had changed (L = 4), and the REF clamp XRC was removed:
    "1 out of 1 hunk FAILED". Fix: the ptat_core fault now draws the IREF unit's lower device at
    W = 50 (the first core's unit width, IREF 0.79 x: iout_lo reads 38.7 % at slow_cold, 0.7 V,
    0 C, against 23.1 % clean), the injector fault is re-based on the new line, and the REF clamp's
    fault went with the clamp.
41. **The resistor's end contact was drawn past its poly, and no check saw it.** The first cut of
    XRZ put the REF end's contact 2.08 um beyond the end of the poly; KLayout's deck and Magic's full
    rules passed it and LVS still matched. Found by reading the drawn shapes. Fix: the contact on the
    poly's end, and a test of the script (test_resistor_contacts_on_its_poly) that fails on the
    slipped geometry.

42. **A short supply dropout was not restarted within the row** (design review R32). Powered and
    settled at slow_cold, the supply fell to 0 V in 1 us, stayed 5 us and returned in 10 us: the fall
    coupled X to -0.40 V through XCX and the junctions brought it back only to -0.24 V; on the return X
    reached 0.40 V (0.66 V from a cold start), XSW left the replica unpowered, PG, coupled to -0.25 V,
    made XDC pull W up, K stayed low and the core crept up by itself from 37 nA: 4.09 % (low range)
    20 us after the return; 3.66 % at sf_cold after a 0.1 us fall. With the supply gone a clamp conducts
    only with a threshold of forward bias, so no passive device can empty XCX. Fix: HOLD, a node that
    keeps the supply's last level, powers a detector that ties X to VDD once the supply has fallen and
    the core has stopped (netlist/startup.spice, XHC, XCH, XLP, XLN, XRA); X on XCX's top plate.
    0.77 % worst over every corner, case and range (Restart after a supply dropout, below).
43. **A dropout detector against VDD alone tripped 0.02 to 0.27 V below HOLD over the corners.** The
    first re-arm's pull-down sat on VDD: it competed with the detector's PMOS on two thresholds, so the
    trip moved with both (DC sweep: HOLD - VDD 0.18 to 0.23 V at the cold corners, 0.02 to 0.07 V at
    fast_hot). It missed a 50 us dip to 0.3 V at sf_cold (LOSS at 15 to 60 mV, 1.22 %) and would have
    fired on a 0.07 V supply step at fast_hot. Fix: the pull-down is a DT copy of the core's 1x side on
    NG, so LOSS rises only where the core current has collapsed; the detector needs no threshold of its
    own.
44. **The dropout bench read the core as stopped from quantities that do not show it.** The outputs
    fall below a tenth at a 0.4 V supply because the output stacks lack headroom while the core still
    runs; PG is coupled below VSS at 0 V supply, so its VSG read as running while nothing conducted;
    NG's least value falls just after the fall and recovers during a dip. Fix: NG at the instant the
    supply starts to return, against its settled value (read at that instant: a window of 0.2 us
    held no time point of a 1 ms return, and those runs gave no figure); a core left above a
    hundredth of its current by a shallow dip restarts by itself within 0.1 % (cases 4 and 5 at tt
    and the hot corners).

## Range selector and start-up drawn

45. **Magic found 115 licon.9 + psdm.5a errors in range_sel.** The poly contacts on the PMOS side of
    the gate channel sat 0.21 um from p+ diffusion, and Magic needs 0.235 (KLayout's deck passed
    them). Fix: the RANGE track 0.04 um lower, the contacts 0.25 um from the PMOS diffusion.
46. **The pass gate's PMOS came out as 22 devices in LVS** (KLayout 20 and Magic 40 poly.2 errors).
    After the move above, XTP's gate bar sat 0.04 um below its fingers' poly ends, so the fingers
    were no longer joined. Fix: each finger's poly drawn down to its bar.
47. **A range-change figure outside its phase read 0, not nothing.** ngspice's `meas avg` over a window
    past the run's data returns 0 instead of failing, so a guard that waited for a failed measure
    never fired. Fix: benches/range_change.sp checks that both windows lie inside the phase before it
    measures, and prints no figure otherwise.
48. **The layout picture's title named a legend entry.** plot_layout.py reused the cell's name as
    its legend loop's variable. Fix: the loop's variable renamed; the top cell is taken from the GDS
    file's name, so the script draws every block.

49. **The start-up's first GDS tripped at 0.47 of the core current (0.65 on the schematic, tt).**
    XDC was drawn as four fingers of 6 um; the kit's PMOS models are binned at W = 7 um, so the
    fingers fell into another bin than the schematic's one 24 um device. Fix: three fingers of 8 um,
    and the schematic's XDC (nf = 3) and XDR (nf = 6) as drawn; a test of the script keeps every
    finger in its schematic device's bin. The schematic itself moved: the trip at sf_cold is now
    0.76 (0.71 before), inside R22's 0.6 to 0.85.
50. **Four DRC findings while drawing the start-up.** capm.2b and capm.11: XCX's plates within 1.2
    and 1.34 um of X's via stack (the MIM moved 0.2 um); li.3: the top and right n-tap strips' li
    ended 0.09 um apart where they meet (one li piece joins them); LU.3: XDC's p+ more than 15 um from
    an n-tap (a third n-tap strip on the deep n-well's left edge).
51. **The planted injector fault voided the start-up run instead of failing it.** With XI's drain
    drawn on NG the kick never ends, K stays high, and the bench's "K's last fall" measure found
    nothing, on which the release figures rest: ngspice stopped, and a crash is not a catch (design
    review R36). Fix: benches/startup.sp reads the release only where K rose and fell back by the end;
    otherwise it says so and prints no release figure, and dead_outputs (4) catches the fault.

52. **The compliance and rout benches started from an operating point, not from 0 V.** Unlike every
    other bench of the harness, their transients lacked `uic`, so ngspice first solved an operating
    point with the supply at 0 V. At ss with low resistors, 70 C (make crossings, with the start-up
    and range selector extracted) it fell on res_xhigh_po's false solution (613 V on its body, NG at
    -6 V; kit notes), and the transient started the generator at 57 x its current: 11.4 uA an output
    in the low range, compliance reading the failing 100 %. A rerun of the same deck in ngspice
    without signoff's compatibility mode found the true one, so the earlier records could not show
    it. Fix: `uic` in benches/compliance.sp and benches/rout.sp, a power-up from all nodes at 0 as the
    harness says; 0.46 / 0.45 % at that crossing.

## The REF loop's probe

53. **The stability bench cut the follower alone, and read the REF loop's margin 13 to 17 deg
    high.** It moved only the follower's sources onto the probe net. The compensation, XCC from DREF
    to CCX and XRZ from CCX to REF, stayed on REF beside the follower, and so did the extracted wire
    capacitors IREF-REF (16 fF) and CCX-REF (22 fF): the loop REF -> leg -> DREF -> Cc-Rz -> REF was
    never opened, and pm_deg was the follower's return ratio with that path closed, not the loop's
    gain; the probe's own test even held XCC on REF. A linear copy of the loop in
    tests/test_stability_probe.py (the leg and follower as transconductances, gm 6 and 2.5 uS, REF
    10 pF, Cc and Rz as built) shows it: the return ratio of the leg's gm has 52.3 deg, the whole cut
    reads the same, the follower's cut 65.5 deg. Fix: benches/stability.py moves every branch from
    DREF's side to REF onto the probe net, found by connections: the follower's 50 fingers, XRZ's
    REF end and the two wire capacitors. A second cut, the ten reference-leg drains lifted off DREF
    (hand-edited copies of the bench's decks), read 52.52 against 52.55 deg at fast_hot and 45.59
    against 45.55 deg at ss_rlow_0c, low range. Figures, start-up, range selector and array
    extracted:

    | run | low range | high range | before (follower cut) |
    |---|---|---|---|
    | sign-off run, stability row, six corners | 52.13 (slow_cold) to 54.99 deg at 139 to 198 kHz | 57.47 to 61.73 deg at 130 to 231 kHz | 66.38 to 80.12 deg |
    | make crossings, eleven crossings | 45.55 (ss_rlow_0c), 50.59 (ss_rlow_70c), 51.98 to 56.62 deg | 55.76 to 61.62 deg | 58.68 deg least |

    The row's 45 deg is met everywhere, at ss_rlow_0c by 0.55 deg. The closure's budget of 55 deg
    at every corner and crossing (Start-up closure, the chain's budget) is missed in the low range
    at every corner and at nine of the eleven crossings; no circuit was changed for this. Every
    phase margin in these notes from before this note was read with the follower's cut, and is
    labelled so where it stands.

## Start-up settling (row startup_settle)

The row asks every output within 2 % of its final value 20 us after the supply ramp ends, after
10 us and 1 ms ramps, in both ranges. Before the redesign every 10 us ramp missed it (4.1 to 20.0 %
over the six corners, 20.0 % at slow_cold; five attempts that retuned the first start-up, kept
below) and every 1 ms ramp met it. Read from those netlists at slow_cold, low range, 10 us ramp: X
followed the ramp to 0.68 V, the injector fired in the ramp's last microsecond and pulled PG to
22 mV, the outputs reached 71 x their final current, the REF loop rang for 10 us, and PG then
relaxed with about 9 us. The redesign (below: its budget, the PMOS resize's records, seven
attempts) brought the worst run to 3.00 %; the closure (Start-up closure, below: the look at the
waveforms, the REF loop's pole, the closure's budget, five attempts and the ledger) to 0.40 %, and
the row is met.

### The chain's budget (design review R17, R21 to R24)

From the end of a 10 us ramp the chain has 20 us; the aim is 1 % at the worst corner. Each stage at
slow_cold (ss, res high, 0.7 V, 0 C) and sf_cold (sf, 0.7 V, 0 C), as planned and as built:

| stage | capacitance | current | constant or figure, slow_cold / sf_cold | budget | as built (signoff run, extracted array) |
|---|---|---|---|---|---|
| core at the ramp's end | | | | within 30 % of final | the kick still runs at the ramp's end at both cold corners; the core reaches its threshold 1 to 3 us later |
| PG's closed-loop constant, C(PG) n UT / ((1 - T) I) | about 18 pF (4752 um2 of PMOS gate; 13 pF for 4000 um2 read from the first core's relaxation) | a side's current: 148 / 166 nA | 5.5 / 4.9 us (n UT 30.6 mV, 1 - T = 0.675) | <= 4 us | 5.5 us: the resizes that reach 4 us cost line_hi its margin (the PMOS resize's records, below) |
| the detector's trip | | the copy: a full side | x_trip 0.76 / 0.82 of the settled core current | once, at 0.6 to 0.85 | one crossing at every corner, 0.66 to 0.82 (make detector) |
| the kick's charge after the trip, C(PG) n UT ln(1.3 / x_trip) | 18 pF | about 2.6 uA (injector at slow_cold) | 0.30 / 0.25 pC: W must swing within 0.1 us | no output over 1.3 x after the ramp's end | 2.1 to 3.9 x at slow_cold, 1.2 to 1.5 x at sf_cold, up to 10.3 x at slow_hot: the core runs on past the trip while NG catches up |
| Cc's charge, V(DREF) - V(REF) | Cc 8 pF (the array's XCC), REF 2.5 pF | the follower's, through XRC while K is high | settled 232 / 192 mV | within 3 n UT (92 / 92 mV) of settled at the ramp's end | 48 / 27 mV at the ramp's end (the pre-charge still runs), within budget 5 us later (259 / 161 mV) |
| the REF loop | Cc 8 pF, REF 2.5 pF, DREF 0.3 pF | leg IREF, follower 70 to 95 nA | UGF 23 to 46 kHz, about 5 us | UGF >= 80 kHz, margin >= 55 deg | unchanged: the array is not redrawn (margin 60.9 deg least, follower cut, note 53) |
| the chain | | | | <= 1 % at the ramp's end + 20 us, every corner, both ranges | 0.26 to 3.00 %, three of the 12 10 us runs over 2 % |

What may be spent, as built: iq_lo 0.744 uA (allowance 0.75, 0.535 before); line_hi 4.15 % (margin
0.85 points, at least 0.7); mismatch_lo 1.27 % (margin 0.73 points against 1.00 before, within
one point); the accuracy rows' margins no smaller than before (iout_lo 25.7 %, iout_hi 26.4 %,
function_all 26.4 %, against 26.3, 27.1 and 27.1 %); the 1 ms ramp and startup_dead met everywhere;
the range change (function bench): a RANGE edge settles in 8.5 to 15.3 us (rising) and 10.3 to
16.4 us (falling) over the six corners, within 20 us.

### The PMOS resize's records (line_hi at slow_cold before any start-up attempt)

The line bench at slow_cold and sf_cold (the two worst), high / low range, direct ngspice runs of the
whole generator with the sign-off's kit sections and the extracted array, with the first start-up:

| PMOS units (core side ; IREF) | core current | line_hi slow_cold | line_hi sf_cold | line_lo sf_cold | PG area | iq_lo |
|---|---|---|---|---|---|---|
| 2 x 50/8 + 50/2 ; 4 x 50/8 + 50/2 (before) | IREF / 2 | 4.27 % | 3.89 % | 3.69 % | 4000 um2 | 0.535 uA |
| 2 x 50/8 + 50/2 ; 2 x 50/8 + 50/2 | IREF | 4.55 % | 4.96 % | 4.76 % | 3000 um2 | 0.766 uA |
| 2 x 50/L + 50/L' , L = 4 or 6, L' = 2 to 4, W 50 or 70 (twelve runs) | IREF | 5.28 to 7.15 % | 4.70 to 6.24 % | | 1800 to 4200 um2 | not run |
| 2 x 50/8 + 50/2 ; 2 x 70/12 + 70/2 | IREF | 3.96 % | 4.57 % | 4.43 % | 3960 um2 | not run |
| 2 x 70/8 + 70/2 ; 2 x 84/10 + 84/2 | IREF | 4.05 % | 4.05 % | 3.89 % | 4816 um2 | not run |
| 2 x 70/8 + 70/2 ; 2 x 98/12 + 98/2 | IREF | 3.82 % | 3.90 % | 3.77 % | 5544 um2 | not run |
| **2 x 60/8 + 60/2 ; 2 x 84/12 + 84/2 (built)** | IREF | 3.88 % | 4.15 % | 4.02 % | 4752 um2 | 0.743 uA |

The shortest L that keeps line_hi at least 0.7 points from 5 % at both corners is 8 for the core's
units and 12 for IREF's; at 4000 um2 or less PG's constant reaches 4 us, and line_hi then reads 4.57
to 4.96 %. The built resize brings PG's constant to 0.6 of the first core's (C 1.19 x, current 2 x).

### The redesign's attempts

Each attempt: settle_pct after a 10 us ramp, the peak after the ramp's end over the final value
(output 1), V(DREF) - V(REF) at the ramp's end (settled value in brackets), the worst 1 ms ramp and
any dead output, at the six corners of the sign-off. Attempts 1 to 6: direct ngspice runs of the
whole generator with the sign-off's kit sections and the extracted array (the same start-up bench);
the built one: the signoff run. line_hi at slow_cold is the resize's 3.88 % in every attempt (no
start-up device is on the line's path); iq_lo as given.

**Attempt 1: the PMOS resize with the first start-up** (iq_lo 0.743 uA). PG relaxes twice as fast;
the kick's overshoot (57 x at slow_cold) and its tail still miss by 5 % at the cold corners.

| corner | settle, 10 us, low / high (%) | peak over final, low / high | V(DREF) - V(REF) at the ramp's end, low / high (settled), mV | settle, 1 ms, worst (%) | dead outputs |
|---|---|---|---|---|---|
| tt | 1.61 / 1.59 | 4.4 / 5.2 | 207 / 229 (189 / 194) | 0.01 | none |
| slow_cold | 5.35 / 5.58 | 57.3 / 10.1 | 111 / 107 (232 / 236) | 0.04 | none |
| slow_hot | 4.04 / 4.15 | 9.9 / 4.7 | 138 / 160 (167 / 191) | 0.03 | none |
| fast_hot | 0.62 / 0.59 | 1.9 / 1.9 | 87 / 152 (133 / 148) | 0.01 | none |
| sf_cold | 5.33 / 5.21 | 7.2 / 5.8 | 94 / 112 (192 / 195) | 0.04 | none |
| sf_hot | 2.06 / 2.11 | 4.9 / 3.6 | 96 / 139 (122 / 137) | 0.01 | none |


**Attempt 2: a thresholded comparator at a twentieth** (iq_lo 0.751 uA): a degenerated DT replica
on NG against a PMOS copy of a twentieth of a side on node W, a PMOS diode on W against a stuck W,
an inverter to the injector, the first X as a seed pulling W low. The seed, strong at fast corners,
held the kick on until X emptied (a timer again), and W moved at a few nA (note 31).

| corner | settle, 10 us, low / high (%) | peak over final, low / high | V(DREF) - V(REF) at the ramp's end, low / high (settled), mV | settle, 1 ms, worst (%) | dead outputs |
|---|---|---|---|---|---|
| tt | 2.07 / 2.03 | 9.7 / 7.5 | 146 / 187 (189 / 194) | 0.01 | none |
| slow_cold | 0.63 / 8.46 | 16.0 / 4.9 | 12 / 11 (232 / 236) | 0.04 | none |
| slow_hot | 3.40 / 4.82 | 3.2 / 1.9 | 1 / 8 (167 / 191) | 0.03 | none |
| fast_hot | 0.68 / 0.65 | 1.9 / 1.9 | 86 / 151 (133 / 148) | 0.01 | none |
| sf_cold | 7.21 / 7.13 | 4.4 / 4.1 | 4 / 10 (192 / 195) | 0.04 | none |
| sf_hot | 2.27 / 2.31 | 4.1 / 3.1 | 46 / 78 (122 / 137) | 0.01 | none |


**Attempt 3: the comparator at full scale, powered from X** (iq_lo 0.743 uA): a copy of a whole
side against the replica, switched on by X, and a weak lvt seed on W; the kick ends within about
0.1 us of the crossing and the outputs overshoot little, but they lag: the REF loop starts with Cc
empty and the follower off (R21), 29 % low at 20 us at slow_cold.

| corner | settle, 10 us, low / high (%) | peak over final, low / high | V(DREF) - V(REF) at the ramp's end, low / high (settled), mV | settle, 1 ms, worst (%) | dead outputs |
|---|---|---|---|---|---|
| tt | 20.09 / 2.86 | 1.5 / 1.0 | 30 / 49 (189 / 194) | 0.02 | none |
| slow_cold | 29.16 / 29.73 | 1.1 / 1.0 | 12 / 11 (232 / 236) | 0.04 | none |
| slow_hot | 24.13 / 1.79 | 1.0 / 1.0 | 1 / 8 (167 / 191) | 0.03 | none |
| fast_hot | 0.52 / 0.14 | 1.1 / 1.0 | 13 / 69 (133 / 148) | 0.01 | none |
| sf_cold | 23.10 / 7.94 | 1.3 / 1.0 | 4 / 9 (192 / 195) | 0.04 | none |
| sf_hot | 7.96 / 0.67 | 1.0 / 1.0 | 0 / 25 (122 / 137) | 0.01 | none |


**Attempt 4: Cc pre-charged** (iq_lo 0.743 uA): REF held at VSS and DREF fed while the kick runs,
with a weak lvt seed on W. The seed, with X still up, pulled W low again after the release: a second
kick at slow_cold.

| corner | settle, 10 us, low / high (%) | peak over final, low / high | V(DREF) - V(REF) at the ramp's end, low / high (settled), mV | settle, 1 ms, worst (%) | dead outputs |
|---|---|---|---|---|---|
| tt | 1.19 / 1.23 | 3.4 / 4.5 | 179 / 168 (189 / 194) | 0.02 | none |
| slow_cold | 0.51 / 4.35 | 15.6 / 10.2 | 113 / 114 (232 / 236) | 0.04 | none |
| slow_hot | 1.00 / 1.94 | 5.1 / 6.2 | 401 / 400 (167 / 191) | 0.03 | none |
| fast_hot | 0.43 / 0.21 | 1.5 / 1.3 | 63 / 103 (133 / 148) | 0.01 | none |
| sf_cold | 3.49 / 3.26 | 3.8 / 3.7 | 59 / 64 (192 / 195) | 0.04 | none |
| sf_hot | 0.55 / 0.65 | 4.6 / 4.2 | 231 / 234 (122 / 137) | 0.01 | none |


**Attempt 5: no seed, replica W/L 22** (iq_lo 0.744 uA): the comparator needs no seed (a dead core
reads as below the threshold, the replica being K' times the copy at low current). At slow_cold the
core fell back from 1.1 to 0.7 of its current after the release: NG, fed only by the 1x side's
current, lagged PG by 1 to 4 us, so the K side could not hold PG.

| corner | settle, 10 us, low / high (%) | peak over final, low / high | V(DREF) - V(REF) at the ramp's end, low / high (settled), mV | settle, 1 ms, worst (%) | dead outputs |
|---|---|---|---|---|---|
| tt | 0.57 / 0.83 | 4.9 / 5.4 | 191 / 196 (189 / 194) | 0.02 | none |
| slow_cold | 4.38 / 1.60 | 2.1 / 1.6 | 52 / 54 (232 / 236) | 0.04 | none |
| slow_hot | 0.24 / 1.53 | 6.5 / 5.4 | 282 / 284 (167 / 191) | 0.03 | none |
| fast_hot | 0.41 / 0.17 | 1.4 / 1.3 | 63 / 101 (133 / 148) | 0.01 | none |
| sf_cold | 3.09 / 1.66 | 1.1 / 1.3 | 31 / 37 (192 / 195) | 0.04 | none |
| sf_hot | 0.28 / 0.43 | 1.6 / 2.0 | 132 / 157 (122 / 137) | 0.01 | none |


**Attempt 6: NG lifted with PG** (iq_lo 0.744 uA): XIN (PMOS, gate KB) lifts NG during the kick.
The fall-back is gone at slow_cold; the worst runs are slow_hot (overshoot) and sf_cold (Cc's
pre-charge too weak there to hold DREF up while REF is held).

| corner | settle, 10 us, low / high (%) | peak over final, low / high | V(DREF) - V(REF) at the ramp's end, low / high (settled), mV | settle, 1 ms, worst (%) | dead outputs |
|---|---|---|---|---|---|
| tt | 1.17 / 1.33 | 4.1 / 5.1 | 183 / 188 (189 / 194) | 0.02 | none |
| slow_cold | 1.75 / 0.65 | 2.7 / 1.8 | 52 / 54 (232 / 236) | 0.04 | none |
| slow_hot | 1.77 / 2.49 | 8.1 / 6.1 | 282 / 284 (167 / 191) | 0.03 | none |
| fast_hot | 0.56 / 0.40 | 1.6 / 1.4 | 69 / 113 (133 / 148) | 0.01 | none |
| sf_cold | 2.94 / 1.41 | 1.1 / 1.3 | 31 / 37 (192 / 195) | 0.04 | none |
| sf_hot | 0.54 / 0.66 | 1.8 / 2.1 | 135 / 160 (122 / 137) | 0.01 | none |


**Built: replica W/L 33 (trip 0.66 to 0.82, inside R22's window), XIN at L = 8, XRC W 16, and the
NG well's estimate raised from 0.69 to 0.80 pF for the replica's island** (signoff run: iq_lo
0.744 uA, line_hi 3.87 % at slow_cold and 4.15 % at sf_cold):

| corner | settle, 10 us, low / high (%) | peak over final, low / high | V(DREF) - V(REF) at the ramp's end, low / high (settled), mV | settle, 1 ms, worst (%) | dead outputs |
|---|---|---|---|---|---|
| tt | 1.39 / 1.53 | 4.0 / 5.2 | 182 / 182 (189 / 194) | 0.02 | none |
| slow_cold | 0.36 / 0.26 | 3.9 / 2.1 | 48 / 50 (232 / 236) | 0.04 | none |
| slow_hot | 2.50 / 3.00 | 10.3 / 6.9 | 274 / 276 (167 / 191) | 0.03 | none |
| fast_hot | 0.61 / 0.48 | 1.6 / 1.4 | 71 / 115 (133 / 148) | 0.01 | none |
| sf_cold | 2.49 / 0.83 | 1.2 / 1.5 | 27 / 34 (192 / 195) | 0.04 | none |
| sf_hot | 1.10 / 1.22 | 2.3 / 2.9 | 150 / 177 (123 / 137) | 0.01 | none |


Side runs that did not become attempts (same harness, each at the six corners, 10 us ramp): the
array's XCC from DREF to VDD in place of across the follower (DREF the dominant pole, in the
extracted netlist only): DREF fell to 0.40 V and came back at IREF's rate, 44 % at slow_cold; XCC of
2 or 4 pF across the follower (extracted netlist edited): the low range rang at slow_cold, 29 to 33
%; a sink on REF that keeps the follower biased while X is up, in place of the clamp: 20 to 41 %
(note 33); a kick proportional to the replica's excess (current mode): latched at fast_hot (note 30).

### Where the row stood after the redesign

The built circuit misses the row in three of the 24 runs (signoff run): slow_hot, high range, 3.00 %
and low range 2.50 %, and sf_cold, low range, 2.49 %; every other 10 us run reads 0.26 to 1.53 % and
every 1 ms ramp 0.006 to 0.04 %, with no dead output (20.0 % worst before the redesign). What the
budget shows:
- PG's constant is 5.5 us at slow_cold, not 4 us: the area that PG's speed wants costs line_hi the
  margin the specification's allowance keeps (resize table).
- At slow_hot the kick ends at the threshold, but the core is already past it: NG, lifted by XIN,
  leads the 1x side's current at hot, and the outputs peak at 7 to 10 x after the ramp's end. A lift that scales with
  the injector across corners would need a mirror of it, which at hot leaks (note 30).
- At sf_cold the pre-charge (two stacked PMOS at L = 2, weakest at sf) cannot hold DREF up against
  REF's clamp: Cc holds 27 mV at the ramp's end and the REF loop, at 24 to 46 kHz with 8 pF, makes
  up the rest only by 20 us to 2.5 %. A stronger pre-charge overshoots at slow_cold (10 to 13 %).
The next step is in the drawn array: a REF driver whose loop does not depend on Cc's charge (a
follower with more current or a smaller Cc with its margin shown), and after it PG's area with a line
fix that does not cost area (a cascode for IREF, not length).

### Start-up closure (design review R25 to R31)

After the redesign landed, three of the 24 sign-off runs missed (slow_hot 3.00 % high range and
2.50 % low, sf_cold 2.49 % low) and three of the 22 runs of make crossings (ff_rhigh_0c and fs_0c
high range, sf_0c low). The closure met the row everywhere: 0.40 % worst (slow_cold, high range)
in the sign-off run and 0.63 % worst on the schematic array at the three crossings below, against
the 1 % aim.

**Looking first.** The start-up bench of the landed netlists, copied to save PG, NG, the start-up's
K and X, DREF and REF, run directly in ngspice with the sign-off's kit sections and the extracted
array, 10 us ramp (times from the ramp's end; "final" is the run's end):
- slow_hot, high range: K high from -2 us to +0.55 us; at the release PG 279 mV against 328 final
  (1.4 n UT past it), NG 265 against 272 mV. REF was held at VSS while the pre-charge ran, so
  V(DREF) - V(REF) stood at 376 mV against 191 settled; REF jumped to 415 mV at +1 us and the
  outputs to 6.0 x. REF was back by +4 us; PG then crept up with some 6 us (322 mV at +10 us, 1.128 x;
  327 mV at +20 us, 3.0 %).
- sf_cold (sf_0c), low range: K high from -1 to +1.05 us. The clamp pulled REF from 193 mV to VSS at
  the ramp's end and Cc pulled DREF down with it: V(DREF) - V(REF) 27 mV at the ramp's end, 64 mV at
  the release (192 settled). The core was settled by +4 us, but REF rose from zero with Cc charged
  only by IREF: 53 mV at +1.5 us, 166 at +4, 231 at +10 (0.93 x), overshooting to 1.22 x at +12 us;
  2.5 % at +20 us.
- ff_rhigh_0c, high range: K high from -2 to -0.23 us; the pre-charge drove DREF to 665 to 690 mV
  with REF held at 2 mV, 332 mV across Cc at the ramp's end (199 settled); released, REF reached
  358 mV (234 final) and the outputs 6.6 x at the ramp's end, 10.1 x 0.5 us later.
- fs_0c, high range: K high from -2 to +0.93 us; the clamp could not hold REF against the follower,
  which the pre-charge drove with 455 mV across Cc (246 settled): REF 231 mV at the ramp's end, 420 mV
  after the release, outputs 10.6 x at +1 us.

**The REF loop's limiting pole** (design review R28; note 35). Stability bench at slow_cold and
ss_rlow_0c, low range, schematic array, phase margin (deg) / UGF (kHz) with the follower alone cut
(note 53), one candidate at a time:

| change | slow_cold | ss_rlow_0c |
|---|---|---|
| none (as landed) | 65.3 / 25.0 | 59.5 / 43.6 |
| pass gate ideal (1 Ohm from REF to REF9) | 67.0 / 24.3 | 64.4 / 40.5 |
| +1 pF on REF9 | 63.7 / 25.3 | 56.3 / 44.8 |
| CB frozen (200 pF) | 66.2 / 25.1 | 60.9 / 43.6 |
| +2 pF on CB | 65.5 / 24.9 | 60.0 / 43.2 |
| the follower's junctions removed | 64.9 / 25.3 | 59.1 / 44.2 |
| +0.5 pF from DREF to VDD | 65.3 / 24.3 | 59.7 / 41.9 |
| an ideal resistor in series with Cc: 100, 200, 400 kOhm | 73.0, 80.5, 95.0 | 69.9, 79.6, 97.5 |
| R28's case (Cc halved, sinks doubled) | 46.0 / 67.7 | 24.8 / 125.4 |
| the same with the pass gate 10 x and 200 kOhm in series with Cc | 71.2 | 69.9 |

REF9 through the pass gate is a real pole (320 kHz at slow_cold, 180 kHz at ss_rlow_0c), but not the
one that limits: that is the right-half-plane zero of Cc at gm(leg) / Cc (80 kHz and 105 to 110 kHz
with 8 pF) with REF's own pole at 120 to 180 kHz, REF carrying 10 to 12 pF. REF's pole, read from the
loop's excess phase with Cc 2 pF and the wide pass gate: 118 / 147 kHz, 108 / 136 kHz with 1 pF more
on REF, 84 kHz at slow_cold with 5 pF more.

**The chain's budget for the closure**, from the plan's table (architecture, Start-up closure;
design review R29), each stage at its worst corner; "as built" is the sign-off run (extracted array)
unless it says otherwise:

| stage | capacitance | current | constant or figure, worst corner | budget | as built |
|---|---|---|---|---|---|
| PG's closed-loop constant, C(PG) n UT / ((1 - T) I) | 12.5 pF as the loop saw it (10.25 of PG's own; 4.8 the sides, 4.4 the IREF leg, the rest NG's lag); now 7.0 pF (4.2 own) | the diode side: 154 nA (slow_cold), 172 nA (sf_cold); 1 - T 0.65 | 5.97 us, now 3.37 us (slow_cold) and 3.40 us (sf_cold) | <= 3.5 us | 2.25 to 3.40 us over the six corners and three crossings (core bench, pg_tau_us, extracted array) |
| PG at the kick's release | PG 7.0 pF; NG 4.4 pF | XI: about 0.7 uA at slow_cold (L = 4), W's delay 0.1 to 0.3 us | PG moves some 0.1 V/us, 3 n UT/us | within n UT ln 2 (0.69) | -1.21 to -0.11 n UT: tt -1.21, sf_hot -0.69, the rest -0.53 or nearer (pg_release_nut) |
| V(DREF) - V(REF) at the ramp's end | Cc 1.75 pF behind Rz, DREF 0.9 pF | IREF, once the core runs | Rz Cc 1.1 us; 230 mV in some 2.3 us at 150 nA | within 1.5 n UT | missed at most 10 us runs (-8.0 to -0.2 n UT, vcc_end_nut): at the slow corners the kick still runs at the ramp's end (0.1 to 3.3 us after it), and no pre-charge is left (note 39) |
| REF 8 us after the release | REF 10 to 12 pF | the follower and sinks, 85 to 95 nA | closed-loop constant 1.2 to 1.6 us at the cold corners (schematic array) | within 0.1 n UT | within 0.07 n UT in 10 of the 12 10 us runs; -0.52 (slow_cold, low range) and -0.44 n UT (sf_cold, low range): REF starts low when Cc is not yet charged, and catches up by 20 us (ref_8us_nut) |
| REF loop | REF 10 to 12 pF; Cc 1.75 pF; Rz 620 kOhm | leg IREF, follower 85 to 95 nA | the zero at gm(leg)/Cc and REF's pole (above) | phase margin >= 55 deg at every corner and crossing | missed in the low range: 52.1 to 61.7 deg at 130 to 231 kHz over the six corners (sign-off run), 52.1 to 55.0 deg in the low range; 45.6 deg least at the crossings (ss_rlow_0c, low range; make crossings), below 55 deg at nine of the eleven in the low range (the whole loop cut, note 53) |
| outputs after the ramp's end | | | | peak <= 2 x final | 1.00 to 1.50 x (i<k>_peak_over_final) |
| the chain | | | | <= 1 % at the ramp's end + 20 us | 0.04 to 0.40 % (10 us), 0.0002 to 0.004 % (1 ms) |

Two stage budgets are missed where the chain is not: Cc's charge at the ramp's end, and REF 8 us
after the release at the two cold corners in the low range. Both follow from leaving REF to the loop
with Cc uncharged while the core is still below its threshold; the stages were derived (R29) for an
8 pF Cc and a 24 to 46 kHz loop, each met at its limit, and the 3.4 us PG and the 1.2 to 1.6 us REF
loop leave the chain at 0.40 % worst. The REF loop's margin, read with the whole loop cut (note
53), misses its 55 deg in the low range at every corner (52.1 deg least) and at nine crossings
(45.6 deg at ss_rlow_0c); the row's 45 deg is met. PG's release is over its budget at tt (-1.21 n UT, its kick ending while the supply still ramps) and,
by 0.001 n UT, at sf_hot.

**Attempts.** Each with its figures at the six corners and ff_rhigh_0c, fs_0c and ss_rlow_0c: settle
after a 10 us ramp, low / high range; the peak after the ramp's end over final (worst output); PG at
the kick's release (pg_release_nut); V(DREF) - V(REF) at the ramp's end (settled); REF 8 us after the
release (ref_8us_nut); the worst 1 ms ramp where it was run; dead outputs; the phase margin (low /
high range); line (low / high). All are `signoff sim` runs of the whole generator.

**Attempt 1: the REF driver** (Cc 1.75 pF with a 620 kOhm nulling resistor, the pass gate 10 x
wider; the landed core and start-up, its clamp and pre-charge included; schematic array; iq_lo
0.743 uA). The loop is two to four times faster and keeps 59.4 deg at ss_rlow_0c (follower cut), but the landed
pre-charge, sized for 8 pF, now drives DREF near VDD through the small Cc: at release REF stands
well above final and the outputs peak at up to 17.5 x; slow_cold's low range, slow_hot and
ff_rhigh_0c's high range still miss.

| corner | settle 10 us, low / high (%) | peak over final, low / high | PG at release (n UT), low / high | V(DREF) - V(REF) at the ramp's end, low / high (settled), mV | REF 8 us after release (n UT) | settle 1 ms, worst (%) | dead | phase margin low / high (deg; follower cut, note 53) | line lo / hi (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.14 / 1.10 | 6.23 / 3.34 | -1.61 / -1.59 | -250 / -120 (188 / 190) | -0.21 / -0.05 | - | 0 | 69.8 / 72.2 | 2.45 / 2.61 |
| slow_cold | 2.14 / 1.62 | 10.72 / 6.18 | -0.89 / -0.88 | 324 / 326 (229 / 230) | -0.32 / +0.01 | - | 0 | 70.6 / 74.2 | 3.16 / 3.68 |
| slow_hot | 2.21 / 2.34 | 6.38 / 6.19 | -1.29 / -1.29 | 423 / 423 (165 / 188) | -0.05 / +0.16 | - | 0 | 73.4 / 82.1 | 2.39 / 2.63 |
| fast_hot | 0.39 / 0.41 | 1.68 / 1.16 | -0.76 / -0.75 | -142 / 114 (134 / 148) | -0.25 / +0.11 | - | 0 | 67.6 / 73.1 | 2.07 / 2.16 |
| sf_cold | 1.49 / 1.23 | 8.27 / 3.82 | -1.31 / -1.31 | 191 / 199 (191 / 192) | -0.31 / +0.02 | - | 0 | 69.3 / 70.9 | 4.00 / 4.13 |
| sf_hot | 0.97 / 1.00 | 9.01 / 6.77 | -1.21 / -1.22 | 111 / -139 (123 / 137) | -0.25 / +0.05 | - | 0 | 72.0 / 76.3 | 2.34 / 2.42 |
| ff_rhigh_0c | 0.46 / 2.11 | 17.51 / 10.80 | -1.44 / -1.44 | 136 / 120 (194 / 196) | -0.20 / -0.14 | - | 0 | 74.1 / 75.4 | 2.54 / 2.67 |
| fs_0c | 1.96 / 1.96 | 12.69 / 4.83 | -1.20 / -1.19 | 452 / 452 (239 / 240) | -0.21 / +0.13 | - | 0 | 67.3 / 71.1 | 2.72 / 3.74 |
| ss_rlow_0c | 0.51 / 0.59 | 8.90 / 4.83 | -0.52 / -0.50 | 333 / 336 (237 / 238) | -0.41 / -0.00 | - | 0 | 59.4 / 66.7 | 3.36 / 4.27 |

**Attempt 2: PG's load** (three identical self-cascode units 63/5 over 252/1; the landed start-up
and array, extracted; iq_lo 0.750 uA). PG's constant falls from 5.97 to 3.37 us and slow_hot is met,
but the kick, sized for the old PG, now ends 2 n UT past final at the cold corners, Cc holds 55 of
237 mV at the ramp's end (slow_cold, high range), and slow_cold's high range reads 6.78 %.

| corner | settle 10 us, low / high (%) | peak over final, low / high | PG at release (n UT), low / high | V(DREF) - V(REF) at the ramp's end, low / high (settled), mV | REF 8 us after release (n UT) | settle 1 ms, worst (%) | dead | phase margin low / high (deg; follower cut, note 53) | line lo / hi (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.07 / 0.10 | 2.06 / 2.41 | -1.68 / -1.68 | 242 / 244 (190 / 195) | +0.11 / +0.13 | - | 0 | 65.6 / 63.5 | 2.13 / 2.38 |
| slow_cold | 2.03 / 6.78 | 1.34 / 1.39 | -2.03 / -2.03 | 53 / 55 (233 / 237) | -0.67 / -1.93 | - | 0 | 64.3 / 65.6 | 2.82 / 3.88 |
| slow_hot | 0.01 / 0.28 | 2.29 / 2.16 | -1.50 / -1.49 | 209 / 221 (168 / 192) | +0.13 / +0.11 | - | 0 | 64.8 / 61.1 | 1.93 / 2.33 |
| fast_hot | 0.17 / 0.05 | 1.49 / 1.38 | -0.59 / -0.61 | 80 / 128 (134 / 149) | -0.20 / -0.07 | - | 0 | 64.1 / 60.9 | 1.77 / 1.88 |
| sf_cold | 1.99 / 0.53 | 1.11 / 1.33 | -2.14 / -2.14 | 33 / 40 (193 / 196) | -0.48 / -0.94 | - | 0 | 65.2 / 63.3 | 3.59 / 3.76 |
| sf_hot | 0.01 / 0.08 | 1.29 / 1.63 | -1.24 / -1.24 | 108 / 144 (123 / 138) | +0.20 / +0.17 | - | 0 | 65.6 / 62.2 | 2.02 / 2.10 |
| ff_rhigh_0c | 0.50 / 0.22 | 1.51 / 1.75 | -1.52 / -1.52 | 190 / 192 (196 / 200) | +0.38 / +0.61 | - | 0 | 66.3 / 64.5 | 2.25 / 2.43 |
| fs_0c | 0.50 / 0.74 | 13.59 / 14.38 | -1.07 / -1.05 | 385 / 367 (244 / 247) | -0.22 / -0.13 | - | 0 | 65.0 / 66.1 | 2.58 / 4.74 |
| ss_rlow_0c | 1.13 / 0.28 | 2.91 / 1.66 | -1.61 / -1.61 | 71 / 74 (241 / 244) | +1.09 / +0.57 | - | 0 | 58.1 / 64.5 | 3.04 / 4.91 |

**Attempt 3: both, REF left free, and a replica of W/L 8** (no clamp and no pre-charge; the
comparator's replica W/L 8, the redesign's kick; schematic array; iq_lo 0.749 uA). Every run within
0.17 %; rejected because the comparator's DC crossing fell to 0.06 to 0.11 of the core current, below
the detector bench's 0.05 at slow_cold and fast_hot (note 37).

| corner | settle 10 us, low / high (%) | peak over final, low / high | PG at release (n UT), low / high | V(DREF) - V(REF) at the ramp's end, low / high (settled), mV | REF 8 us after release (n UT) | settle 1 ms, worst (%) | dead | phase margin low / high (deg; follower cut, note 53) | line lo / hi (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.04 / 0.03 | 1.01 / 1.23 | +0.01 / +0.01 | 148 / 210 (189 / 191) | +0.01 / +0.01 | 0.000 | 0 | 69.6 / 72.2 | 2.14 / 2.33 |
| slow_cold | 0.01 / 0.01 | 1.00 / 1.09 | -0.63 / -0.61 | 72 / 70 (230 / 231) | -0.06 / +0.07 | 0.003 | 0 | 70.2 / 74.3 | 2.82 / 3.60 |
| slow_hot | 0.03 / 0.00 | 1.00 / 1.03 | +0.04 / +0.03 | 126 / 161 (166 / 189) | -0.01 / -0.01 | 0.002 | 0 | 73.0 / 81.7 | 2.09 / 2.36 |
| fast_hot | 0.01 / 0.01 | 1.28 / 1.37 | +1.08 / +1.09 | 96 / 144 (135 / 149) | +0.01 / +0.04 | 0.000 | 0 | 67.3 / 73.1 | 1.80 / 1.89 |
| sf_cold | 0.10 / 0.11 | 1.00 / 1.04 | -0.34 / -0.31 | 123 / 137 (191 / 193) | -0.07 / -0.04 | 0.004 | 0 | 68.9 / 70.7 | 3.58 / 3.72 |
| sf_hot | 0.01 / 0.01 | 1.00 / 1.05 | +0.49 / +0.51 | 62 / 153 (124 / 138) | -0.02 / -0.01 | 0.000 | 0 | 71.5 / 76.0 | 2.04 / 2.11 |
| ff_rhigh_0c | 0.10 / 0.10 | 1.00 / 1.04 | +0.55 / +0.51 | 100 / 129 (195 / 197) | -0.35 / +0.05 | - | 0 | 74.2 / 75.8 | 2.24 / 2.40 |
| fs_0c | 0.17 / 0.16 | 1.05 / 1.17 | -0.00 / -0.01 | 154 / 129 (240 / 241) | +0.03 / +0.03 | - | 0 | 67.5 / 72.0 | 2.52 / 4.17 |
| ss_rlow_0c | 0.11 / 0.10 | 1.01 / 1.13 | -0.21 / -0.22 | 85 / 83 (238 / 239) | -0.04 / -0.06 | - | 0 | 58.9 / 67.1 | 3.04 / 4.41 |

Between attempts 3 and 4, the kick alone (both changes above, REF free, schematic array, low range,
seven to nine corners of the nine), read from the saved waveforms: PG at the release against its
final value, in n UT, positive past final (more current), and the worst settle of those runs:

| replica W/L | XI | XIN | PG at the release (n UT) | worst settle, 10 us, low range | DC crossing (make detector's bench) |
|---|---|---|---|---|---|
| 33 | L = 0.7 | L = 8 | +0.42 to +1.91 | 0.99 % (slow_cold) | 0.66 to 0.82 (as landed) |
| 33 | switch and 470 kOhm | L = 8 | +0.40 to +2.57 | 0.97 % | |
| 33 | L = 4 | L = 8 | +0.06 to +1.54 | 0.58 % | |
| 22 | switch and 300 kOhm | L = 8 | +0.01 to +2.19 | 0.67 % | |
| 22 | L = 4 | L = 8 | -0.27 to +1.18 | 0.47 % | |
| 33 | L = 8 | L = 8 | -0.32 to +1.36 | 0.59 % | |
| 25 | L = 6 | L = 8 | -0.42 to +1.32 | 0.54 % | |
| 25 | L = 6 | L = 16 | -0.60 to +1.15 | 1.47 % (slow_cold) | |
| 22 | L = 4 | L = 16 | -0.40 to +1.02 | 0.63 % | 0.51 to 0.61: below R22's window |
| 22 | L = 4 | L = 12 | -0.36 to +1.07 | 0.51 % | |
| **27** | **L = 4** | **L = 16** | **-0.23 to +1.21** | **0.63 %** | **0.60 to 0.71** |

A resistor in the injector's source (a current of PG / R) made the kick corner-steady but slow where
PG sits low (slow_cold released 4 to 9 us after the ramp with 200 kOhm and the larger PG); the
tt run ends past final in every variant, its kick ending while the supply still ramps.

**Attempt 4, built: the replica at W/L 27, XI at L = 4, XIN at L = 16** (schematic array; iq_lo
0.749 uA). The sign-off run's figures on the drawn array are in the chain's budget above and in the
README.

| corner | settle 10 us, low / high (%) | peak over final, low / high | PG at release (n UT), low / high | V(DREF) - V(REF) at the ramp's end, low / high (settled), mV | REF 8 us after release (n UT) | settle 1 ms, worst (%) | dead | phase margin low / high (deg; follower cut, note 53) | line lo / hi (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.13 / 0.12 | 1.07 / 1.35 | -1.21 / -1.21 | 176 / 213 (189 / 191) | +0.03 / +0.03 | 0.001 | 0 | 69.6 / 72.2 | 2.14 / 2.33 |
| slow_cold | 0.30 / 0.38 | 1.01 / 1.05 | -0.11 / -0.11 | 65 / 62 (230 / 231) | -0.12 / +0.05 | 0.004 | 0 | 70.2 / 74.3 | 2.82 / 3.60 |
| slow_hot | 0.17 / 0.16 | 1.01 / 1.06 | -0.53 / -0.52 | 74 / 60 (166 / 189) | +0.01 / +0.01 | 0.002 | 0 | 73.0 / 81.7 | 2.09 / 2.36 |
| fast_hot | 0.04 / 0.04 | 1.44 / 1.41 | -0.35 / -0.35 | 101 / 142 (135 / 149) | +0.02 / +0.03 | 0.000 | 0 | 67.3 / 73.1 | 1.79 / 1.89 |
| sf_cold | 0.10 / 0.09 | 1.00 / 1.02 | -0.32 / -0.32 | 61 / 58 (191 / 193) | -0.06 / -0.05 | 0.004 | 0 | 68.9 / 70.7 | 3.58 / 3.72 |
| sf_hot | 0.08 / 0.08 | 1.22 / 1.18 | -0.69 / -0.70 | 72 / 95 (124 / 138) | +0.01 / +0.01 | 0.000 | 0 | 71.5 / 76.0 | 2.03 / 2.11 |
| ff_rhigh_0c | 0.49 / 0.49 | 1.01 / 1.12 | -0.99 / -0.99 | 88 / 63 (195 / 197) | -0.01 / +0.02 | - | 0 | 74.2 / 75.8 | 2.24 / 2.40 |
| fs_0c | 0.63 / 0.61 | 1.07 / 1.20 | -0.52 / -0.52 | 76 / 71 (240 / 241) | +0.01 / +0.01 | - | 0 | 67.5 / 72.0 | 2.52 / 4.17 |
| ss_rlow_0c | 0.48 / 0.47 | 1.00 / 1.07 | +0.23 / +0.23 | 73 / 71 (238 / 239) | -0.06 / -0.08 | - | 0 | 58.9 / 67.1 | 3.04 / 4.41 |

**Attempt 5: a resistor pre-charge of Cc** (attempt 4 with 1 MOhm from VDD into DREF through the
two stacked switches while K is high; schematic array). Cc near its settled value at the ramp's end
at the cold corners, but the low range over-driven (note 39); dropped.

| corner | settle 10 us, low / high (%) | peak over final, low / high | PG at release (n UT), low / high | V(DREF) - V(REF) at the ramp's end, low / high (settled), mV | REF 8 us after release (n UT) | settle 1 ms, worst (%) | dead | phase margin low / high (deg; follower cut, note 53) | line lo / hi (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.61 / 0.08 | 9.42 / 2.66 | -1.21 / -1.21 | -220 / 129 (189 / 191) | -0.34 / +0.02 | - | 0 | - / - | - / - |
| slow_cold | 22.75 / 0.35 | 4.72 / 1.79 | -0.10 / -0.11 | 209 / 206 (230 / 231) | -0.49 / -0.23 | - | 0 | - / - | - / - |
| slow_hot | 0.11 / 0.13 | 3.60 / 2.72 | -0.52 / -0.53 | 255 / 246 (166 / 189) | -0.38 / +0.01 | - | 0 | - / - | - / - |
| fast_hot | 0.04 / 0.04 | 1.46 / 1.29 | -0.35 / -0.35 | -112 / 146 (135 / 149) | -0.34 / +0.03 | - | 0 | - / - | - / - |
| sf_cold | 0.55 / 0.03 | 4.90 / 1.64 | -0.32 / -0.33 | 186 / 184 (191 / 193) | -0.48 / -0.13 | - | 0 | - / - | - / - |
| sf_hot | 0.06 / 0.08 | 6.23 / 4.33 | -0.70 / -0.70 | 244 / 114 (124 / 138) | -0.37 / -0.00 | - | 0 | - / - | - / - |
| ff_rhigh_0c | 0.22 / 0.43 | 7.87 / 1.79 | -0.98 / -0.99 | 271 / 239 (195 / 197) | -0.36 / -0.02 | - | 0 | - / - | - / - |
| fs_0c | 0.83 / 0.55 | 6.08 / 1.42 | -0.47 / -0.47 | 275 / 271 (240 / 241) | -0.38 / -0.01 | - | 0 | - / - | - / - |
| ss_rlow_0c | 0.67 / 0.23 | 3.95 / 3.07 | +0.23 / +0.22 | 236 / 234 (238 / 239) | -0.51 / -0.53 | - | 0 | - / - | - / - |


**What was spent** (the allowances' ledger, design review R31; the specification's limits stay):

| figure | allowance | as landed | attempt 1 (REF loop) | attempt 2 (PG's load) | built (sign-off run) |
|---|---|---|---|---|---|
| iq_lo (typical) | 0.90 uA | 0.744 uA | 0.743 uA (no DC path added) | 0.750 uA | 0.750 uA |
| line_lo, line_hi, six corners | 4.7 % | 4.01 / 4.15 % | 4.00 / 4.13 % | 3.59 / 3.88 % | 3.59 / 3.88 % (sf_cold / slow_cold) |
| iout_lo, iout_hi, function_all | 30 % | 26.4 % | not run | 24.35 % (tt, slow_cold, fast_hot grids) | 24.1 % (fast_hot) / 24.0 % (slow_cold) / 24.1 % |
| mismatch_lo | 1.5 % | 1.27 % | not run | not run | 1.13 % |
| stability, every corner and crossing | 55 deg | 58.5 deg | 59.4 deg (schematic) | 58.1 deg | missed: 52.1 deg at the corners, 45.6 deg at the crossings (the whole loop cut, note 53; the earlier columns and the closure's sign-off read the follower alone: 66.2 and 58.6 deg) |
| range change | 20 us | 16.4 us | 6.7 / 11.1 us at slow_cold (schematic) | not run | 3.5 to 6.8 us rising, 7.9 to 10.5 us falling |
| 1 ms ramp, startup_dead | met | met | not run / met | not run / met | 0.004 % worst; no dead output |

Line at the crossings, which no allowance covers and the specification's 5 % does: 4.41 % (ss_rlow_0c)
and 4.17 % (fs_0c), high range, on the schematic array, 4.91 and 4.74 % on the drawn array before its
redraw (attempt 2).

### Restart after a supply dropout (design review R32, R37)

The locked start-up rows start every run from zero charge; a supply that drops out and returns
leaves the nodes where the fall coupled them. The dropout bench (Bench harness, above) runs five
dropouts and dips in one run; its row dropout_settle holds each return to the start-up row's 2 % at
20 us (aim 1 %). All runs below are `signoff sim` of the whole generator with the extracted array and
the start-up as a schematic; the attempts' figures are the bench's, 10 us returns.

**Looking first** (the bench's deck copied to save X, K, W, PG, NG, REF, DREF and, once they
existed, HOLD and LOSS, run directly in ngspice with the sign-off's kit sections; slow_cold, low
range, case 1; times from the fall's start). Before the fall X sat at 20 mV, emptied by XSN. The fall
coupled X to -0.40 V and PG to -0.40 V; after 5 us at 0 V the junctions had brought X back only to
-0.24 V. On the return X rose with the supply to 0.40 V (0.66 V from a cold start), XSW barely
powered the replica, and PG, starting from -0.25 V, made XDC pull W up with the supply: K stayed at
VSS. The core crept up by itself: 58 nA at the return's end, 37 nA 5 us later, 150 nA only at 23 us.
Other cases: a 0.1 us fall with 0.5 us at 0 V left X lower still (-10.3 n UT at 0.6 VDD); a 0.3 V dip
left X near VSS by the return but the return's swing (0.4 V) lifted it only to 0.26 V (sf_cold); a
0.4 V dip left the core at some 1.5 % and it restarted by itself within 0.03 %.

**Budget** (worst corner slow_cold unless said; the start-up's schematic as built):

| stage | capacitance | current | constant or figure at the worst corner | budget | as built |
|---|---|---|---|---|---|
| X emptied of the fall's charge | XCX 200 fF, X on its top plate; 140 fC at 0.7 V | XRA (W/L 4) at VGS 0.5 to 0.8 V: some uA | X at VSS within 0.1 us of the supply's bottom (the junctions alone: -0.24 V after 5 us) | X within 2 n UT of VSS before the return | 0.000 V 0.5 us into the bottom (slow_cold, sf_cold) |
| HOLD through the dropout | XCH 130 fF and XHC's, XLP's gates | XHC's charge; the junctions' leakage after | 0.09 to 0.15 V under VDD 100 us after a ramp; droops 46 to 54 mV in the fall | HOLD - VDD above the detector's trip at the bottom | 0.508 V (slow_cold) and 0.552 V (sf_cold) at 0 V; 0.535 and 0.578 V at 0.3 V |
| LOSS, the detector | some 5 fF | XLP from HOLD against XLN, a quarter of the 1x side on NG | trips where NG has fallen 0.12 (fast_hot) to 0.3 V under its running level at 0.7 V, 0 to 0.1 V with VDD at 0.3 V (DC sweep) | fires after every dropout and dip that leaves the core under a hundredth of its current; never at a running core | fired in every stopped case; no static current (iq_lo 0.7497 uA against 0.750) |
| X on the return | as above | | follows VDD until LOSS falls, then XCX's coupling | within 2 n UT of the cold start's X at 0.6 VDD, 10 us returns | -2.08 to +0.79 n UT over the six corners and both ranges (schematic start-up); -1.6 to +1.1 n UT with the start-up extracted (signoff run), but -2.97 n UT after the 0.3 V dip at slow_cold: missed by 1 n UT there (below) |
| the kick | PG 7.0 pF | XI as at a cold start | as at a cold start | K rises in every stopped 10 us return | every stopped case at every corner (no_kick_cases 0) |
| X's leakage at ff, 70 C | | XRA off (LOSS at VSS, X 0.2 to 0.6 V): 0.4 to 0.8 pA out of X | XSP's least hold, gate at VDD: 85 to 88 pA into X | below XSP's hold | under 1 % of it (DC operating point) |
| the chain | | | | <= 1 % at the return's end + 20 us, every case, corner, range, 10 us and 1 ms | 0.77 % worst (slow_cold, 10 us, schematic start-up); 0.74 % in the signoff run with the start-up, range selector and array extracted; 1 ms returns 0.004 % worst; 0.03 to 0.54 % at the eleven crossings (make crossings) |

X's budget missed at one case: after the 50 us dip to 0.3 V at slow_cold the core is left at 0.8 % of
its current (-4.8 n UT on NG, just past the "stopped" line of a hundredth), and on the return it
starts to recover by itself: NG rises, LOSS falls and XSN empties X before the supply reaches 0.6 of
its value, so X reads -2.97 n UT there with the start-up extracted (-2.08 on its schematic). The kick
still runs and the outputs are 0.36 % off 20 us after the return. Holding X up while the core recovers
by itself would spend the detector's margin against firing on a running core (4 n UT at 0.7 V), so
the budget stays missed there, and recorded.

In a 1 ms return the core may restart by itself during the slow rise, as it may in a 1 ms cold start;
LOSS then falls and XSN empties X before the supply reaches 0.6 of its value, so the kick and X's
figures are the budget of the 10 us returns only, and the row holds both.

The 0.77 % at slow_cold is the comparator's own load: while X is up after the kick, XSW powers the
replica XDR, whose DT body on NG draws from the core, and the outputs sit some 1 % high until XSN
has emptied X (X at 0.32 V at the instant judged, at VSS some 30 us later). A cold start has the
same load, hidden there by the core still rising (startup_settle 0.24 % low range at slow_cold).

**Attempts** (worst settle over the five cases, low / high range, per corner; the kick in the cases
that stopped the core; X at 0.6 VDD against the cold start, worst stopped case; "-" not run):

| corner | as landed | 1: detector on VDD (XHC W/L 1, XLP 2/0.5, XLN 0.42/4 on VDD) | 2: the same, XHC W/L 8, XLP 8/0.5, XLN 0.42/8 | 3, built: XLN a DT copy on NG, XLP 1/1 DT, XHC W/L 8, XCH 8 x 8 |
|---|---|---|---|---|
| tt | 0.088 / 0.068 %; no kick in 2 stopped cases; X -7.9 n UT | 0.103 / 0.103 % | 0.103 / - % | 0.103 / 0.103 %; kicks; X -0.68 n UT |
| slow_cold | 4.09 / 3.10 %; no kick in 3; X -10.3 | 0.764 / 0.760 % | 0.768 / - % | 0.768 / 0.763 %; kicks; X -2.08 |
| slow_hot | 0.150 / 0.257 %; no kick in 2; X -6.2 | 0.166 / 0.151 % | 0.163 / - % | 0.166 / 0.150 %; kicks; X -0.69 |
| fast_hot | 0.040 / 0.041 %; no kick in 2; X -4.5 | 0.041 / 0.042 % | 0.041 / - % | 0.041 / 0.042 %; kicks; X +0.79 |
| sf_cold | 3.66 / 3.69 % (0.1 us fall); no kick in 2; X -9.8 | 1.22 / 1.22 % (0.3 V dip: no kick, LOSS at 15 to 60 mV) | 1.22 / - % (the same) | 0.212 / 0.212 %; kicks; X -0.50 |
| sf_hot | 0.063 / 0.064 %; no kick in 1; X -5.5 | 0.070 / 0.072 % | 0.070 / - % | 0.070 / 0.072 %; kicks; X -1.85 |

Attempts 1 and 2 read X as its peak on the return and "stopped" from the outputs (note 44), so their
kick and X figures are not comparable and are left out; the settle figures are. Attempt 3 with 1 ms
returns: 0.0002 to 0.0039 % over the twelve runs, no dead output.

**What was spent** (the closure's allowances; the specification's limits stay):

| figure | allowance | before | built (signoff sim, schematic start-up) | signoff run, start-up, range selector and array extracted |
|---|---|---|---|---|
| iq_lo (typical) | 0.90 uA | 0.750 uA | 0.7497 uA (fast_hot, unjudged: 1.0717 against 1.0718 uA) | 0.7497 uA |
| line_lo, line_hi | 4.7 % | 3.59 / 3.88 % | 3.59 / 3.88 % | 3.59 / 3.88 % |
| function_all, iout | 30 % | 24.1 % | 24.06 % | 24.06 % |
| mismatch_lo | 1.5 % | 1.13 % | 1.05 % (range_sel extracted) | 1.21 % |
| stability, corners / crossings | 55 deg | 66.2 / 58.6 deg (follower cut) | 66.19 deg (follower cut) | missed: 52.13 / 45.55 deg (the whole loop cut, note 53; 66.38 / 58.68 deg with the follower's) |
| range change | 20 us | 10.5 us | not run | 10.6 us (function bench), 11.0 us (range_sel's row) |
| startup_settle (cold starts) | aim 1 % | 0.40 % | 0.39 % | 0.30 %; 0.58 % at the crossings |
| PG's constant | 3.5 us | 3.40 us | not run | 3.36 us (sf_cold) |

### The first start-up's attempts (before the redesign)

Direct ngspice runs of the whole generator's schematic, low range, 10 us ramp, output at 30 us
against its value at 100 us:

| attempt | change | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| 1 (this netlist) | mirror units 50/8 over 50/2, injector W/L 4/0.5 | 7.9 % | 13.6 % | 14.1 % | 3.6 % |
| 2 | injector 1/1, 1/2 or 1/4 (weaker kick) | 8.8 to 11.7 % | 7 to 69 % | 50 to 87 % | 2 to 36 % |
| 3 | mirror units at half the width (25/8 over 25/2) | 1.8 % | latched: 2.1 uA | 5.3 % | 0.7 % |
| 4 | as 3, XSP 1/8, XSN 16/1 | 0.9 % | 3.6 % | 78 % (kick ends early) | 14 % |
| 5 | as 3, XSP 0.5/8, XSN 8/1, injector 2/1 | 1.7 % | 11.9 % | 3.9 % | 1.1 % |

On the extracted array (signoff run) that start-up read, low / high range after a 10 us ramp: tt
8.6 / 8.6 %, slow_cold 18.4 / 20.0 %, slow_hot 15.3 / 15.5 %, fast_hot 4.1 / 4.2 %, sf_cold 19.1 /
19.1 %, sf_hot 9.6 / 9.8 %.
