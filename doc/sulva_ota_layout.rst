sulva_ota layout
================

The amplifier core is drawn by layout/sulva_ota.tcl, a Magic script run in batch mode. It paints the MOS devices itself as rows of finger units, takes Rc1, Rc2 (rppd) and Cc1, Cc2, Cnr (cap_cmim) from the kit's KLayout PCells, and routes everything on a fixed pattern of tracks. The GDS goes to build/layout/sulva_ota.gds and is never committed. The drawn core follows the current schematic, with the hold network (stacked hold switches and their dummies, diode ties, the gate-current cancellers MCN1 and MCN2), the four-unit replica with its 2 pF MIM on nrep and its weak reconnection, the local NOR that gates the stage currents, the stacked cascode pass and the stage-2 source switch MS78. It measures 159.1 um by 152.3 um (24,230 um2).

.. image:: sulva_ota_layout.png
   :width: 600

The picture is written from the built GDS by layout/png.py (``make picture``) and committed beside its generator.

Sizes
-----

Every size sits in the device table at the top of layout/sulva_ota.tcl: type, total w and l, number of fingers and nets, all as in the schematic. The number of fingers is the schematic's ng, so each drawn finger has the schematic's finger width. This matters more than it looks, because netgen adds parallel widths and ignores ng, so a core drawn with wider fingers still matches but simulates with other mirror ratios (see the design note on finger width). When a size changes in the schematic, its w, l and ng are copied into the table and ``make layout lvs`` shows whether the two still agree.

The schematic carries estimated wire loads (CW1, CW2, CWL, CWR, CWO). A drawn block gets its real wiring from extraction instead, so these are not drawn, and LVS compares against build/layout/sulva_ota_nowire.spice, a copy of the schematic netlist without them. Once the core is signed off from its layout, the estimates are dropped from the schematic itself.

Floorplan
---------

The MOS rows stand in a column on the left, the Metal4 risers in a bank to their right, and the capacitors with two more rows in a column on the far right. The rows are listed from the bottom of the cell. Each entry of a row in the script is one unit of a device, and the device's fingers are shared out evenly over its units.

====== ======================= ==========================================================================
Row    Well                    Contents
====== ======================= ==========================================================================
L1     substrate               M1B and M2B (bottom segments of the pair), ABBA ABBA, dummies
L2     substrate               M1T and M2T (top segments of the pair), ABBA ABBA, dummies
L3     substrate               MT1, MT1C, MR, MRC, MRS, MRQ, M7, M8, MS78, M11, MCN1
L4     substrate               MH1, MH1D, MHL, MHLD, MHR, MTA, MTB, MH2T, MEN1, MEN2, MIN, MJN, MKN,
                               MGN1, MGN2, MGNO
L5     NWell on VDD            M3T and M4T between dummies, MRT, MRSP, MRQP, MCN2, one MT2 unit
L6     NWell on VDD            M4B and M3B between dummies, MRB, MH2, MH2D, MH2X, MTAP, MTBP, one MT2 unit
L7     NWell on VDD            M10T (3 units of 9 fingers), MSP, MEP1, MEP2, MIP, MJP, MKP, MGNT,
                               one MT2 unit
L8     NWell on VDD            M10B (3 units of 9 fingers), MSN, one MT2 unit
R1     (MIM)                   Cc2, 55 um square
R2     (MIM)                   Cc1, 27 um square
R3     (MIM)                   Cnr, 36 um square
R4     substrate               Rc1, Rc2
R5     NWell on tail2          M5 and M6 interdigitated, ABABABAB, dummies
====== ======================= ==========================================================================

The pair segments keep their common centroid in each of their two rows. The load is crossed over rows L5 and L6 (M3T under M4B, M4T under M3B), so that each side of the mirror has its centroid at the middle of the pair of rows. Dummies copy their neighbour's geometry and have gate, source and drain tied to the row's well net (VSS, VDD or tail2), so that LVS drops them as shorted devices. The schematic's own dummies (MH1D, MH2X, MHLD) and the cancellers (MCN1, MCN2) are ordinary devices here and are drawn where their nets are.

Rows R4 and R5 sit above the capacitors because the three MIMs take only 129 um of the column's height, while the left column needs 153 um. With all rows on the left the core came to 28,437 um2 (see the design note on the area of the redrawn core).

Each unit has its sources strapped on Metal1 below the diffusion and its drains and gate brought up to a via row above the gate bar. Every terminal then rises on Metal2 to a Metal3 track of its net in the channel above its row. A net that leaves its row, a port or a MIM plate runs along its track to a Metal4 riser in the bank, rightwards from the left column. The tracks of rows R4 and R5 share their heights with those of rows L7 and L8, so they cross the bank on Metal5 instead and drop onto their risers through a Via4 (see the design note on the Metal3 spacing in the riser bank). The MIM bottom plates (Metal5) are reached on Metal5 and the top plates on TopMetal1 through a TopVia1 beside the riser. Every NMOS row has a p+ substrate tie along its full length, tied to VSS, and every PMOS row an n+ tie to its well net. The own rule script finds no point of an N+ area more than 11.6 um from a tie.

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
OUTEN  riser, gates of MEP2 and MEN2
OUTENB riser, gates of MSP and MSN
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

The figures below come from ``make layout lvs pex rules`` and ``signoff run signoff/sulva_ota.toml`` (SIGNOFF PASS) on the current table.

======================================= ==============================
Check                                   Result
======================================= ==============================
KLayout DRC, kit deck                   0 errors (density and antenna rules not run)
LVS, netgen                             match, 76 devices and 13 ports
Area                                    24,230 um2 (159.1 um x 152.3 um)
Wiring capacitance, extracted           1,834.3 fF (capacitance only)
LU.b, own script                        0 violations, largest distance 11.6 um
Wide-metal spacing, own script          0 violations
Layout fault                            caught by LVS
======================================= ==============================

The loop bench (unity-gain follower into 102 pF) was run with ``signoff sim signoff/sulva_ota.toml loop`` on the extracted core and, with ``--schematic``, on the schematic without its wire loads. The crossing was run with ``--corner fast_hot --at vdd=1.08``. The schematic figures agree within 0.1 dB and 0.1 degrees with those of the amplifier's design note, which were taken with the estimated wire loads.

================ ================= ================= ====================
Corner           DC gain (dB)      fu (MHz)          Phase margin (deg)
                 extr. / schem.    extr. / schem.    extr. / schem.
================ ================= ================= ====================
typical          96.2 / 96.1       3.28 / 3.25       80.4 / 78.9
slow_cold        100.5 / 100.4     2.54 / 2.54       84.4 / 83.1
fast_hot         90.0 / 89.6       4.32 / 4.21       73.2 / 71.3
ff, 1.08 V, 85 C 74.3 / 74.3       3.80 / 3.71       70.3 / 70.2
================ ================= ================= ====================

Unlike the first cut, the extraction costs no phase margin. It adds 0.2 to 1.7 degrees at every corner, and fu rises by up to 2%. The phase margin is read at the first 0 dB crossing, though, and the gain margin tells another story: the extracted wiring on the inner-loop nodes lifts the Cc1 pole pair over 0 dB near 13 MHz (gain margin -3.2 dB at typical, -7.1 dB at slow_cold, 0.7 dB at fast_hot, 6.2 dB at ff, 1.08 V, 85 C, against 15.4 to 16.8 dB on the schematic with its estimated wire loads). The drawn core therefore oscillates in the macro bench, and its gain margin row is pending.

The extraction puts far more capacitance on the sensitive nodes than the schematic's estimates. The table gives the total capacitance of each node to all other nets in build/extracted/sulva_ota.spice, and the largest parts of it.

====== ========== ========== ======================================================
Node   Estimate   Extracted  Largest couplings (fF)
====== ========== ========== ======================================================
n1     5 fF       211.3 fF   VDD 49.3, m10 22.8, REL 20.0, n2 19.8, tail2 19.6
fbr    3 fF       119.6 fF   tail1 23.5, d1 19.9, INP 12.7, INN 11.4, fbl 11.4
fbl    3 fF       101.6 fF   g1 21.3, INN 13.9, tail1 12.8, VSS 12.3, c1b 12.1
OUT    10 fF      93.8 fF    VSS 34.8, x10 10.0, OUTENB 9.4, x11 9.0, OUTEN 8.3
n2     5 fF       88.6 fF    n1 19.8, h2 12.0, RELB 9.4, nrd 8.2, VBP 7.9
====== ========== ========== ======================================================

Much of it sits between the terminals of the many-finger devices and on the long risers that each of these nets needs. The 20 fF from REL to n1 and the 9 fF from RELB to n2 add to the charge that the hold switches put on the held nodes when they open, which the macro bench on the schematic does not see. On the extracted core the inner loop through Cc1 loses its gain margin (-3.2 dB at typical against 15.7 dB on the schematic), and the macro bench oscillates at 9.3 MHz, as the note on the extracted macro explains.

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

Resistance is not extracted, and antenna and density rules are not run. The stage-1 pair has no guard ring beyond its tie rails. The bias block is not drawn, so the loop bench takes it from its schematic. The doublet and offset benches have not been run on the extracted core.
