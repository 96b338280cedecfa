sulva_ota layout
================

The amplifier core is drawn by layout/sulva_ota.tcl, a Magic script run in batch mode. It paints the MOS devices itself as rows of finger units, takes Rc1, Rc2 (rppd) and Cc1, Cc2, Cnr (cap_cmim) from the kit's KLayout PCells, and routes everything on a fixed pattern of tracks. The GDS goes to build/layout/sulva_ota.gds and is never committed. The drawn core follows the current schematic, with the hold network (stacked hold switches and their dummies, diode ties, the gate-current cancellers MCN1 and MCN2), the four-unit replica with its 2 pF MIM on nrep and its weak reconnection, the local NOR that gates the stage currents, the stacked cascode pass and the stage-2 source switch MS78. It measures 146.5 um by 156.5 um (22,925 um2).

.. image:: sulva_ota_layout.png
   :width: 600

The picture is written from the built GDS by layout/png.py (``make picture``) and committed beside its generator.

Sizes
-----

Every size sits in the device table at the top of layout/sulva_ota.tcl: type, total w and l, number of fingers and nets, all as in the schematic. The number of fingers is the schematic's ng, so each drawn finger has the schematic's finger width. This matters more than it looks, because netgen adds parallel widths and ignores ng, so a core drawn with wider fingers still matches but simulates with other mirror ratios (see the design note on finger width). When a size changes in the schematic, its w, l and ng are copied into the table and ``make layout lvs`` shows whether the two still agree.

The schematic carries no estimated wire loads. The core's wiring comes from extraction, and the models configuration simulates sulva_ota from its extracted netlist in every bench, through its layout key.

Floorplan
---------

The MOS rows stand in a column on the left, the Metal4 risers in a bank to their right, and the capacitors with one more row in a column on the far right. The rows are listed from the bottom of the cell. Each entry of a row in the script is one unit of a device, and the device's fingers are shared out evenly over its units.

====== ======================= ==========================================================================
Row    Well                    Contents
====== ======================= ==========================================================================
L1     substrate               M1B and M2B (bottom segments of the pair), ABBA ABBA, dummies
L2     substrate               M1T and M2T (top segments of the pair), ABBA ABBA, dummies
L3     substrate               MT1, MT1C, MR, MRC, MRS, MRQ, M7, M8, MS78, M11, MCN1
L4     substrate               MH1, MH1D, MHL, MHLD, MHR, MTA, MTB, MH2T, MH2ND, MH2N, MH2NT, MH2NX,
                               MEN1, MEN2, MIN, MJN, MKN, MGN1, MGN2, MGNO, Rc1, Rc2
L5     NWell on VDD            M3T and M4T between dummies, MRT, MRSP, MRQP, MCN2, one MT2 unit
L6     NWell on VDD            M4B and M3B between dummies, MRB, MH2, MH2D, MH2X, MTAP, MTBP, one MT2 unit
L7     NWell on VDD            M10T (3 units of 9 fingers), MSP, MEP1, MEP2, MIP, MJP, MKP, MGNT,
                               one MT2 unit
L8     NWell on VDD            M10B (3 units of 9 fingers), MSN, one MT2 unit
R1     (MIM)                   Cc2, 46 um x 78.3 um
R2     (MIM)                   Cc1, 46 um x 23.7 um
R3     (MIM)                   Cnr, 46 um x 28.2 um
R4     NWell on tail2          M5 and M6 interdigitated, ABABABAB, dummies
====== ======================= ==========================================================================

The pair segments keep their common centroid in each of their two rows. The load is crossed over rows L5 and L6 (M3T under M4B, M4T under M3B), so that each side of the mirror has its centroid at the middle of the pair of rows. Dummies copy their neighbour's geometry and have gate, source and drain tied to the row's well net (VSS, VDD or tail2), so that LVS drops them as shorted devices. The schematic's own dummies (MH1D, MH2X, MH2NX, MHLD) and the cancellers (MCN1, MCN2) are ordinary devices here and are drawn where their nets are.

Row R4 sits above the capacitors, and the capacitors are drawn 46 um wide, so that the column is about as tall as the rows beside it. With square capacitors of the current values the core came to 26,796 um2, and with all rows on the left to 28,437 um2 (see the design notes on the area of the redrawn core and on the extracted macro).

Each unit has its sources strapped on Metal1 below the diffusion and its drains and gate brought up to a via row above the gate bar. Every terminal then rises on Metal2 to a Metal3 track of its net in the channel above its row. A net that leaves its row, a port or a MIM plate runs along its track to a Metal4 riser in the bank, rightwards from the left column. The tracks of row R4 share their heights with those of the top rows on the left, so they cross the bank on Metal5 instead and drop onto their risers through a Via4 (see the design note on the Metal3 spacing in the riser bank).

Three lists in the script set where the sensitive nets run. The tracks of h2 and hn (the middle nodes of the MH2 stack and of the NMOS stack beside it), of the held bias lines VBP and VBNC and of the stage-2 mirror gate g2 come first above the rail (track_first), and the stage-2 output d2 and the control lines ENABLE, OUTEN, OUTENB, REL and RELB come last (track_last), so the held nodes n1 and n2 have no control line beside them. g1, d1, fbl and fbr rise on their own Metal4 risers just right of their devices (local_risers), 1.5 um apart, instead of running to the bank. This keeps the stage-1 mirror gate g1 at 51 fF of wiring, against 128 fF with a bank riser, which sets the gain margin of the Cc1 inner loop (note on the extracted macro). The MIM bottom plates (Metal5) are reached on Metal5 and the top plates on TopMetal1 through a TopVia1 beside the riser. Every NMOS row has a p+ substrate tie along its full length, tied to VSS, and every PMOS row an n+ tie to its well net. The own rule script finds no point of an N+ area more than 11.6 um from a tie.

The rppd and cap_cmim cells come from layout/pcells.py, which KLayout runs from inside the Magic script with the sizes of the table. Magic reads them with ``gds readonly true``, so the GDS keeps the kit's layers, including the EXTBlock that Magic's own rppd would lack.

Ports
-----

Every port is a label on its Metal4 riser in the top cell.

====== =====================================================
Port   Drawn as
====== =====================================================
VDD    riser, also on the n+ ties of rows L5 to L8
VSS    riser, also on the p+ ties of the NMOS rows and the bottom plate of Cnr
INP    riser, gates of M1T and M1B
INN    riser, gates of M2T and M2B
OUT    riser, Cc2 bottom plate and the leg switches
VBN    riser, gates of MT1 and MR
VBNC   riser, source of MGN1
VBP    riser, gate of MT2
OUTEN  riser, gates of MEP2, MEN2 and MH2ND
OUTENB riser, gates of MSP, MSN, MH2D, MH2T and MH2NT
REL    riser
RELB   riser
ENABLE riser, gates of MEP1 and MEN1
====== =====================================================

Make targets
------------

============ =====================================================================
Target       Does
============ =====================================================================
layout       draws the core into build/layout/sulva_ota.gds
lvs          the kit's KLayout DRC deck on one thread without density rules, then
             ``signoff extract signoff/sulva_ota.toml sulva_ota`` (netgen match,
             build/extracted/sulva_ota.spice)
pex          lvs, the summed wiring capacitance of the extraction, and the loop
             bench on the extracted core at the three corners, each also at
             1.08 V because two rows ask for that supply
rules        tests of the own rule script, then the script on the drawn core
picture      the picture above
============ =====================================================================

The configuration signoff/sulva_ota.toml (kind analog) judges DRC, LVS and extraction, holds five rows on the loop bench with the extracted core, keeps the area below 25,000 um2 as a goal, and lists the layout fault. The rows are the DC gain (80 dB), the phase margin (60 degrees) and the gain margin (6 dB) at the three corners, and the DC gain (70 dB) and the phase margin (60 degrees) at ff, 1.08 V, 85 C, the crossing named in the specification. Its loop bench is layout/loop_drawn.sp, the project's loop bench with the bias block included as a subcircuit from its schematic, because a row whose bench holds an undrawn cell is judged on the schematic only.

Results
-------

The figures below come from ``make layout lvs pex rules`` on the current table. The sign-off of the drawn core (``signoff run signoff/sulva_ota.toml``) was last run in the clean-clone CI run named in the README.

======================================= ==============================
Check                                   Result
======================================= ==============================
KLayout DRC, kit deck                   0 errors (density and antenna rules not run)
LVS, netgen                             match, 13 ports
Area                                    22,921 um2 (146.5 um x 156.5 um)
Wiring capacitance, extracted           1,635.2 fF (capacitance only)
LU.b, own script                        0 violations, largest distance 11.6 um
Wide-metal spacing, own script          0 violations
======================================= ==============================

The loop bench (unity-gain follower into 102 pF) was run with ``signoff sim signoff/sulva_ota.toml loop --corner C`` on the extracted core and, with ``--schematic``, on the schematic. The crossing is the run at fast_hot with vdd=1.08 V, which the bench makes itself.

================ ================= ================= ==================== ================
Corner           DC gain (dB)      fu (MHz)          Phase margin (deg)   Gain margin (dB)
                 extr. / schem.    extr. / schem.    extr. / schem.       extr. / schem.
================ ================= ================= ==================== ================
typical          96.2 / 96.1       2.70 / 2.69       72.5 / 71.3          14.0 / 23.9
slow_cold        100.5 / 100.4     2.12 / 2.12       77.6 / 76.4          12.8 / 24.2
fast_hot         90.0 / 89.6       3.44 / 3.41       64.4 / 63.1          15.1 / 23.8
ff, 1.08 V, 85 C 74.3 / 74.3       3.09 / 3.05       64.3 / 64.3          14.4 / 20.4
================ ================= ================= ==================== ================

The extraction adds about a degree of phase margin and takes 6 to 11 dB of gain margin, all of it in the Cc1 inner loop. The compensation was sized on the extracted core for that reason (design note of sulva_ota, section On the drawn core). The table gives the total capacitance of each sensitive node to all other nets in build/extracted/sulva_ota.spice, and the largest parts of it.

====== ========== ======================================================
Node   Extracted  Largest couplings (fF)
====== ========== ======================================================
n1     194.6 fF   VDD 29.9, nrep 26.2, m10 22.8, n2 20.9, g2 20.3
g2     97.7 fF    n1 20.3, d2 18.0, VSS 10.9, tail2 9.0, gmid 9.0
d2     96.2 fF    g2 18.0, tail2 10.9, nrep 9.8, OUTENB 9.4, VSS 8.6
n2     110.2 fF   n1 20.9, tail2 17.7, mrep 10.4, VDD 10.1, nrd 9.5
OUT    99.4 fF    VSS 38.2, x10 10.1, x11 9.1, OUTEN 8.7, m10 6.9
fbr    61.2 fF    tail1 15.3, d1 11.5, VSS 10.0, INP 6.3, INN 5.0
fbl    57.2 fF    g1 12.5, tail1 12.3, VSS 8.3, INN 7.4, d1 5.3
g1     51.4 fF    fbl 12.5, d1 8.9, VSS 5.6, VDD 4.9, INN 4.4
d1     49.7 fF    fbr 11.5, g1 8.9, fbl 5.3, VSS 4.9, n1 4.8
h2     45.3 fF    VSS 12.1, VDD 9.8, VBP 7.7, gmid 4.9, VBNC 1.7
hn     8.6 fF     OUTENB 1.4, d2 1.3, n2 1.2, VDD 1.2, RELB 1.0
====== ========== ======================================================

The first drawing, with every track running to the bank in the order of first use, had 128 fF on g1, 56 fF on h2 (11.9 fF of it to n2), 20 fF from REL to n1 and 9 fF from RELB to n2. Those couplings raised the warm-wake excursion to 18 mV and made the cold wake ring at slow_cold. The note on the extracted macro gives the runs.

Own rule script
---------------

layout/rules.py (run with $PYTHON_EXE, which has the klayout module) measures two of the kit's rules on any GDS and exits 0 on a pass, 1 on a violation and 2 when it cannot run (missing, unreadable or empty layout).

LU.b takes N+ as Activ without pSD outside NWell, and a substrate tie as Activ with pSD and a contact outside NWell. Each tie is grown by a 64-gon inscribed in a circle of 20 um, and any N+ left outside is a violation, so the check is strict by at most 25 nm. It also prints the largest distance from any N+ vertex or point of a 0.5 um grid over the N+ areas to the nearest tie.

The wide-metal rules are checked as the space beside the parts of a layer that are wider than the rule's width, over the parallel run that lies beside those parts:

========= ================== =========== ========= ========
Rule      Layer              Wider than  Run above Space
========= ================== =========== ========= ========
M1.e      Metal1             0.3 um      1 um      0.22 um
M1.f      Metal1             10 um       10 um     0.6 um
Mn.e      Metal2 to Metal5   0.39 um     1 um      0.24 um
Mn.f      Metal2 to Metal5   10 um       10 um     0.6 um
TM2.bR    TopMetal2          5 um        50 um     5 um
========= ================== =========== ========= ========

tests/run_rules.py writes a small GDS for each case in tests/cases/rules, runs the script on it and compares the exit code and the printed figures with the answers given in the case. The cases hold a pass and a fail for each rule, both sides and both orders where the script picks a worst, the edges of width and run (exactly 0.3 um is not wide, a 0.9 um run is too short), N+ inside an NWell, a p+ area without a contact, and a missing, a garbled and an empty layout.

Layout fault
------------

tests/faults/ota_dropped_drain_contact.patch leaves out the drain contact of the first M1T finger, so its drain diffusion is no longer connected to d1. DRC stays clean, and LVS fails with 46 nets in the layout against 45 in the schematic.

Not done
--------

Resistance is not extracted, and antenna and density rules are not run. The stage-1 pair has no guard ring beyond its tie rails. The bias block and the settle detector are not drawn, so every bench takes them from their schematics. The local risers run over rows L3 and L4 on Metal4, above their tracks, and their crossings are in the extraction.
