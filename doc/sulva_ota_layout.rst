sulva_ota layout
================

The amplifier core is drawn by layout/sulva_ota.tcl, a Magic script run in batch mode. It paints the MOS devices itself as rows of finger units, takes Rc1, Rc2 (rppd) and Cc1, Cc2 (cap_cmim) from the kit's KLayout PCells, and routes everything on a fixed pattern of tracks. The GDS goes to build/layout/sulva_ota.gds and is never committed. The whole core, with both compensation networks, the hold switches, the output leg switches and the bias gating, measures 145.3 um by 140.3 um (20,387 um2).

.. image:: sulva_ota_layout.png
   :width: 600

The picture is written from the built GDS by layout/png.py (``make picture``) and committed beside its generator.

Sizes
-----

Every size sits in the device table at the top of layout/sulva_ota.tcl: type, total w and l, number of fingers and nets, all as in the schematic. The number of fingers is the schematic's ng, so each drawn finger has the schematic's finger width. This matters more than it looks, because netgen adds parallel widths and ignores ng, so a core drawn with wider fingers still matches but simulates with other mirror ratios (see the design note on finger width). When a size changes in the schematic, its w, l and ng are copied into the table and ``make layout lvs`` shows whether the two still agree.

The schematic carries estimated wire loads (CW1, CW2, CWL, CWR, CWO). A drawn block gets its real wiring from extraction instead, so these are not drawn, and LVS compares against build/layout/sulva_ota_nowire.spice, a copy of the schematic netlist without them. Once the core is signed off from its layout, the estimates are dropped from the schematic itself.

Floorplan
---------

The rows are listed from the bottom of the cell. Each entry of a row in the script is one unit of a device, and the device's fingers are shared out evenly over its units.

=== ======================= ==========================================================
Row Well                    Contents
=== ======================= ==========================================================
1   substrate               M1B and M2B (bottom segments of the pair), ABBA ABBA, dummies
2   substrate               M1T and M2T (top segments of the pair), ABBA ABBA, dummies
3   substrate               MT1, MT1C, MR, MRC, M7, M8, M11, MH1, MHL, MHR, MGNO, MGP
4   substrate               Rc1, Rc2
5   NWell on VDD            M3T and M4T between dummies, MRT, MH2, MGN, one MT2 unit
6   NWell on VDD            M4B and M3B between dummies, MRB, MGPO, one MT2 unit
7   NWell on VDD            M10T (3 units of 9 fingers), MSP, one MT2 unit
8   NWell on VDD            M10B (3 units of 9 fingers), MSN, one MT2 unit
9   NWell on tail2          M5 and M6 interdigitated, ABABABAB, dummies
=== ======================= ==========================================================

The load is crossed over rows 5 and 6 (M3T under M4B, M4T under M3B), so that each side of the mirror has its centroid at the middle of the pair of rows. Dummies copy their neighbour's geometry and have gate, source and drain tied to the row's well net (VSS, VDD or tail2), so that LVS drops them as shorted devices. Cc2 (55 um square) and Cc1 (28 um square) stand to the right of the rows.

Each unit has its sources strapped on Metal1 below the diffusion and its drains and gate brought up to a via row above the gate bar. Every terminal then rises on Metal2 to a Metal3 track of its net in the channel above its row. A net that leaves its row, a port or a MIM plate runs along its track to a Metal4 riser right of the rows. The MIM bottom plates (Metal5) are reached on Metal5 and the top plates on TopMetal1 through a TopVia1 beside the riser. Every NMOS row has a p+ substrate tie along its full length, tied to VSS, and every PMOS row an n+ tie to its well net, and the own rule script finds no point of an N+ area more than 9.6 um from a tie.

The rppd and cap_cmim cells come from layout/pcells.py, which KLayout runs from inside the Magic script with the sizes of the table. Magic reads them with ``gds readonly true``, so the GDS keeps the kit's layers, including the EXTBlock that Magic's own rppd would lack.

Ports
-----

Every port is a label on its Metal4 riser in the top cell.

====== =====================================================
Port   Drawn as
====== =====================================================
VDD    riser, also on the n+ ties of rows 5 to 8
VSS    riser, also on the p+ ties of rows 1 to 4
INP    riser, gates of M1T and M1B
INN    riser, gates of M2T and M2B
OUT    riser, Cc2 bottom plate and the leg switches
VBN    riser, gates of MT1 and MR
VBNC   riser, source of MGN
VBP    riser, source of MGP
OUTEN  bare Metal4 pad, because no device of sulva_ota uses it
OUTENB riser, gates of MSP and MSN
REL    riser
RELB   riser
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
             bench on the extracted core at the three corners
rules        tests of the own rule script, then the script on the drawn core
picture      the picture above
============ =====================================================================

The configuration signoff/sulva_ota.toml (kind analog) judges DRC, LVS and extraction, holds the one row drawn_dc_gain on the loop bench with the extracted core, keeps the area below 25,000 um2 as a goal, and lists the layout fault. Its loop bench is layout/loop_drawn.sp, the project's loop bench with the bias block included as a subcircuit from its schematic, because a row whose bench holds an undrawn cell is judged on the schematic only.

Results
-------

The figures below come from ``make layout lvs pex rules`` and ``signoff run signoff/sulva_ota.toml`` on the current table.

======================================= ==============================
Check                                   Result
======================================= ==============================
KLayout DRC, kit deck                   0 errors (density and antenna rules not run)
LVS, netgen                             match, 48 devices and 37 nets after merging
Area                                    20,387 um2 (145.3 um x 140.3 um)
Wiring capacitance, extracted           1,142.6 fF (capacitance only)
LU.b, own script                        0 violations, largest distance 9.6 um
Wide-metal spacing, own script          0 violations
Layout fault                            caught by LVS
======================================= ==============================

The loop bench (unity-gain follower into 102 pF) was run with ``signoff sim signoff/sulva_ota.toml loop`` on the extracted core and, with ``--schematic``, on the schematic without its wire loads.

========== ================= ================= ====================
Corner     DC gain (dB)      fu (MHz)          Phase margin (deg)
           extr. / schem.    extr. / schem.    extr. / schem.
========== ================= ================= ====================
typical    90.6 / 90.6       4.07 / 3.87       73.9 / 73.9
slow_cold  93.0 / 93.0       2.98 / 2.91       80.6 / 79.1
fast_hot   85.7 / 85.5       5.39 / 5.02       62.5 / 65.3
========== ================= ================= ====================

Extraction costs 2.8 degrees at fast_hot, which leaves the specification's 60 degrees met but the architecture's 65-degree target missed (see the design note on the fast_hot phase margin).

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

tests/faults/ota_dropped_drain_contact.patch leaves out the drain contact of the first M1T finger, so its drain diffusion is no longer connected to d1. DRC stays clean, and LVS fails with one more net in the layout than in the schematic.

Not done
--------

Resistance is not extracted, and antenna and density rules are not run. The stage-1 pair has no guard ring beyond its tie rails, and the floorplan has not been compacted. The bias block is not drawn, so the loop bench takes it from its schematic.
