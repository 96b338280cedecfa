sulva_seq
=========

sulva_seq is the wake sequencer of SULVA. After PD falls it enables the bias core, releases the
bias lines and turns on the settle detector, closes the output legs, releases the amplifier and
finally raises READY, one step at a time on the 50 MHz clock. READY comes from the settle
detector and a minimum count together, and it falls again if the bias is lost. PD reaches the
sequencer through an always-on latch that stretches every pulse it catches, so a PD pulse of any
width either changes nothing or gives a full power-down and a full wake.

The RTL is ``rtl/sulva_seq.sv``. ``syn/sulva_seq.tcl`` maps it onto sg13g2_stdcell with Yosys,
writes the gate netlist for the Icarus tests, and writes the SPICE subcircuit ``sulva_seq_gates``
with Yosys's own ``write_spice``, each cell on VDD or on the switched supply ``vdds``. The
hand-written ``syn/sulva_seq_header.spice`` wraps it as ``sulva_seq`` with the PMOS header and its
decoupling, and the Makefile joins the two into ``build/seq/sulva_seq.spice``. Its ports are
``VDD VSS CLK PD POR_N BIAS_OK SETTLED EN_BIAS REL_BIAS OUT_EN EN_SETTLE REL_AMP READY``.

Ports
-----

========= ========= ===========================================================
Port      Direction Function
========= ========= ===========================================================
CLK       input     50 MHz, free-running while awake, may stop in power-down
PD        input     power-down, active high, asynchronous; sets the power-down latch
POR_N     input     from sulva_bias, low while VDD ramps; sets the latch as PD does
BIAS_OK   input     from sulva_bias, high while the core runs, asynchronous
SETTLED   input     from sulva_settle, high while LINE is inside the window, asynchronous
EN_BIAS   output    runs the bias core and its start-up leg
REL_BIAS  output    joins the bias lines to the running core
OUT_EN    output    closes the series switches of the output legs
EN_SETTLE output    runs the settle detector, from the lines step until PD
REL_AMP   output    ungates the cascodes, reconnects n1, n2, Cc1 and Cc2
READY     output    LINE is valid
========= ========= ===========================================================

Every output is low while the latch is set, that is while PD is high or POR_N is low and for the
chain delay after both have returned.

Steps and codes
---------------

The step is held in one 5-bit register, ``step``. Each step sets one more bit than the step before
it, so the code of a later step contains every bit of an earlier one and the ready code is all
ones. A 5-bit cycle count beside it is cleared on every step change and saturates at 31. The last
column gives the clock edge after the latch clears on which the step is first entered, with
BIAS_OK and SETTLED already high.

===== ===== ============================== ============================================== ====
Step  Code  Outputs high                   Leaves when                                    Edge
===== ===== ============================== ============================================== ====
sync  00000 none                           next edge                                      2
bias  00001 EN_BIAS                        count 3 and BIAS_OK gained                     3
lines 00011 + REL_BIAS, EN_SETTLE          count 3, or back to bias on a bias loss        7
leg   00111 + OUT_EN                       next edge, or back to lines on a bias loss     11
amp   01111 + REL_AMP                      count AMP_MIN - 1 and SETTLED synchronised     12
                                           for the last SETTLE_RUN edges, or back to leg
                                           on a bias loss
ready 11111 + READY                        PD or POR_N, or back to amp on a bias loss     53
===== ===== ============================== ============================================== ====

Each output is the AND of its own step bit and every bit below it (EN_BIAS is bit 0, READY needs all
five), built from hand-placed sg13g2_and2_1 cells in a chain in which each bit has one path to each
output. Every transition changes one bit, so each decode sees one input change at a time and cannot
glitch. The always-on output gates take ``reset_release`` as their second input.

Clearing any bits of a code, which only a partial reset can do, leaves a code whose first clear
bit says what it decodes to. For example, ready with bit 2 cleared (11011) drives the outputs of
lines. On the next edge such a code falls to the code of that earlier step (here 00011), a change
in which every bit falls, and the wake goes on from there. A code with bit 0 clear decodes to all
outputs low and falls to sync. The ready code cannot be made by clearing bits, so no partial reset
can raise READY.

EN_SETTLE is a flop of its own, set on entry to lines and cleared only by the reset, so the
detector stays on across a bias loss until PD. Its output gate also takes bit 0, so it can never be
high with EN_BIAS low.

With the defaults (AMP_MIN = 19, SETTLE_RUN = 48) and both flags high from the release, the count
alone would allow READY on edge 31, but the settle run is only full on edge 52, so READY rises on
edge 53, 1.06 us after the release. In the macro the flag cannot be high before the detector is
turned on in the lines step, so READY comes later still.

There is no time-out. A wake whose settle flag never comes stays in amp with READY low while the
amplifier keeps driving LINE. The flag is only read in amp, so a kick during READY cannot drop
READY.

BIAS_OK counts as gained or lost only after two equal samples at the output of its
synchroniser. A loss walks the sequence back one step a cycle (ready, amp, leg, lines, bias), so
READY falls on the fourth clock edge after BIAS_OK falls and REL_AMP, OUT_EN and REL_BIAS follow one
edge apart. The sequence then waits in bias for BIAS_OK and runs the rest of the wake again. A low
BIAS_OK that lasts one clock cycle is ignored.

Power-down latch
----------------

PD and POR_N enter one gate, ``u_aon_request`` (sg13g2_nand2b_1), whose output is high while PD is
high or POR_N is low. That request opens a kit latch, ``u_aon_latch`` (sg13g2_dlhrq_1), with its D
tied high, so the latch output ``hold`` rises with any request that the latch catches. Only the
reset of the latch clears it. That reset comes from a chain of four sg13g2_dlygate4sd3_1 cells,
whose input ``hold_low`` is high only while ``hold`` is set and the request has gone. The latch is
therefore cleared once PD has been seen low, with POR_N high, for the whole chain delay.

``hold`` drives everything that a power-down touches:

================== ====================================================================
Load               Effect of ``hold`` high
================== ====================================================================
u_aon_clock_stop   sg13g2_nand2b_1 with ``hold`` on A_N and CLK on B; with the inverter
                   ``u_aon_clock_run`` it stops ``clock_run`` low
u_aon_reset        inverter to ``reset_n``, the reset of the two synchroniser flops
u_aon_header       sg13g2_buf_2 to ``header_off``, the gate of the PMOS header
u_aon_hold_low     arms the delay chain once the request has gone
================== ====================================================================

A PD runt that sets the latch therefore holds every one of these for at least the chain delay,
several times the 77 to 166 ps minimum reset width of sg13g2_dfrbpq_1. An OR of PD with a delayed
copy of itself would not do, because a runt shorter than the delay passes as two runts. A runt too
short to set the latch changes nothing, because no other path leads from PD to a flop, the clock or
the header.

The chain is empty while the latch is clear, and its input is low while PD is high. One case is
left, a runt that comes within one chain delay after the latch has cleared, while the chain still
holds the previous release. The latch can then clear again as soon as the runt ends, so ``hold``
comes out short. It only reaches the reset synchroniser, whose output ``reset_release`` is still low
at that time, because it rises on the second clock edge after the release, which comes at least
half a clock period (10 ns) after it.
Everything behind the header is held by ``reset_release``, so a short reset of the synchroniser
only starts its count again.

The latch, the chain and the clock stop pair must stay as they are drawn. The flow marks them
dont_touch (see OpenROAD flow below).

Clock, header and resets
------------------------

CLK drives a transistor gate of ``u_aon_clock_stop`` directly, and the internal clock is
``clock_run`` at the output of ``u_aon_clock_run``. A stop gate that inverts CLK inside the cell
would switch on VDD at 50 MHz in power-down (note on the clock stop inverter). There is no clock
gate in the awake steps, because READY watches BIAS_OK and so the clock runs in every awake step.

The cells named ``u_aon_*`` are the always-on set: the request gate, the latch with its tie cell,
the delay chain with the two gates around it, the clock stop pair, the header driver, the reset
inverter, the two flops of the reset synchroniser, a buffer on each of BIAS_OK and SETTLED, and the
six output gates, 23 cells in all. Every other cell runs from ``vdds``, which the PMOS header
(w=8u l=0.13u ng=4, gate on ``header_off``) feeds from VDD, with four sg13g2_decap_8 cells on it.
In power-down ``vdds`` collapses to about 16 mV and the cells behind it stop leaking.

``reset_n`` clears the reset synchroniser directly. Everything behind the header is cleared by the
synchroniser output ``reset_release``, which rises two clock edges after the latch clears, long
after ``vdds`` is up, so no flop there starts from the state it powered up in. The output gates
take ``reset_release`` as their forcing input for the same reason. They are AND types whose forcing
input cuts every path from VDD to VSS, so an input that floats in power-down draws no current.

Bias and settle synchronisers
-----------------------------

BIAS_OK and SETTLED each pass two flops, and a third flop keeps the previous BIAS_OK sample for the
two-sample rule. A run counter of six flops counts the edges on which the synchronised flag has been
high in a row and is cleared by the first low sample.

Parameters
----------

========== ======= =============================================================================
Parameter  Default Reason
========== ======= =============================================================================
AMP_MIN    19      the slowest warm wake measured, 0.483 us, plus 24%, counted from the earliest
                   edge on which the amp step can begin (see below)
SETTLE_RUN 48      the cold wake at slow_cold rings inside the detector window before it is within
                   1 mV; on the extracted core 32 edges raised READY up to 170 ns early in two of
                   ten mismatch samples (note on the cold-wake settle run)
========== ======= =============================================================================

AMP_MIN covers the small-signal part of a warm wake, which never leaves the detector window. We
take the slowest warm wake measured anywhere and aim to add 30%, which gives the earliest time after
PD falls at which READY may rise:

================================ ========= ===============================================================
Case                             wake_us   Run
================================ ========= ===============================================================
slow_cold, mismatch sample 10    0.483     ``make mc``, ``macro --corner slow_cold --samples 10``
slow_cold                        0.453     ``make mc``, the nominal run beside the samples
ss, 1.32 V, -20 C (crossing)     0.440     ``make mc``, the crossing row of the same run
================================ ========= ===============================================================

All three are macro testbench runs on the extracted amplifier core with the RTL in d_cosim.
READY cannot rise before edge 12 + AMP_MIN (the table of steps, with BIAS_OK already high), and the
first edge can come at once after PD falls, so edge k comes no earlier than (k - 1) x 20 ns. AMP_MIN
= 19 gives 0.60 us, which was 30% over the slowest warm wake of 0.456 us when it was set. With the
NMOS hold stack the slowest warm wake is 0.483 us, and 30% over it (0.628 us) would need AMP_MIN =
21. That value was not kept: its gate netlist stopped the standby testbench at fast_hot with
'timestep too small' (note on AMP_MIN and the standby time step), and every warm wake measured ends
on the settle run, so the count does not set READY. The margin of the count is therefore 24%, not
30%. The earlier value of 119 came from the first-cut amplifier, whose warm wake took 2.007 us at
slow_cold.

AMP_MIN must be set again from the slowest warm wake whenever the amplifier changes, and this version leaves it short of that by the 6% above.

Size and power-down current
---------------------------

The gate netlist has 121 logic cells, four decap cells and the header transistor. Of the 24 flops
(sg13g2_dfrbpq_1), 2 are in the always-on set, beside the latch. The figures below are transient
averages of the sequencer's own supply in the seqleak testbench (PD high, CLK running, a kit cell on
each output on another supply), with the gate netlist as kit-cell transistors, from
``signoff sim signoff/sulva.toml seqleak --corner fast_hot``.

===================================================== ===================== =======
Netlist                                               I(VDD), 0.5 to 1.5 us vdds
===================================================== ===================== =======
as built (latch, 5-bit step code, nand2b clock stop)  0.235 uA              15.8 mV
the same with a nor2b clock stop, CLK on its B_N      0.816 uA              15.7 mV
before the latch (3-bit phase, clock stop on raw PD)  0.136 uA              17 mV
before the header (first cut)                         0.491 uA
===================================================== ===================== =======

The row is 0.3 uA. The latch adds about 0.1 uA through its always-on cells, most of it in the four
delay cells, which leak while they sit low in power-down. The nor2b row is the failure recorded in
the note on the clock stop inverter.

READY in the whole circuit
--------------------------

The macro testbench runs the core as transistors with the RTL in d_cosim: a supply ramp with PD high,
a cold wake, 20 us of power-down, a warm wake and ten kicks. The PD-low deck
(``benches/macro_pdlow.sp``) ramps the supply with PD low, so the first wake comes straight from
power-up, and then gives two kicks. The table gives ready_margin_ns in ns, READY's rise less the
last entry of LINE into final +- 1 mV, for each wake. The first four rows are from the clean-clone
CI run named in the README (``signoff run signoff/sulva.toml``) with the sequencer before the
power-down latch, the amplifier core extracted from its layout, AMP_MIN = 19 and SETTLE_RUN = 48.
The run at slow_cold includes its crossing at 1.32 V. The last two rows are the current RTL in one
run of ``signoff sim signoff/sulva.toml macro --corner typical --out build/dev_macro``, which also
ran the crossing row at 1.32 V. The other corners and the PD-low deck were not run again with it.

============================ ========= ========= ========= ======= ======================
Corner                       cold wake warm wake PD-low    wake_us CPU seconds (ngspice)
============================ ========= ========= ========= ======= ======================
typical                      801       839       629       0.392   324, PD-low 108
slow_cold                    506       841       488       0.430   334, PD-low 128
ss, 1.32 V, -20 C            758       852                 0.419   322
fast_hot                     805       818       192       0.413   317, PD-low 116
typical, current RTL         797       836                 0.415   306
tt, 1.32 V, 27 C, current    930       861                 0.410   315
============================ ========= ========= ========= ======= ======================

Every margin is positive, and the kicks never dropped READY (kicks_met 10 of 10 in every macro
run). The warm wakes end on the settle run rather than on AMP_MIN, so READY comes about 0.8 us after
LINE is within 1 mV, about 1.2 us after PD falls. Over the ten mismatch samples of ``make mc`` at
slow_cold the least cold-wake margin is 531 ns, and over the 30 samples of the first_wake testbench
at slow_cold (``signoff sim signoff/sulva.toml first_wake --corner slow_cold --samples 30``, a
power-up with PD high and a release 1 us after the ramp) the least margin is 512 ns.

Verification
------------

``tests/seq/run.tcl`` runs the self-checking testbench ``tests/seq/tb_sulva_seq.sv`` in Icarus on the
RTL and on the gate netlist, each once from PD high at time zero and once from POR_N and PD low at
time zero (``+start=pd`` and ``+start=por``). It closes with ``reset_unknowns = N`` and
``N passed, N failed`` over all four runs, exits 1 when a case fails and 2 when a view cannot be
compiled or run. Icarus cannot read the kit's timing paths, so the testbench uses the kit cells
without their specify blocks and the simulation has no delays. The delay chain is then zero, so
the stretch of a runt is shown by the PD width sweep below, not here.

Two monitors run from time zero to the end. One flags any output that is X or Z, at every output
change and at every CLK edge. The other checks the order of the outputs (READY, REL_AMP, OUT_EN,
REL_BIAS, EN_BIAS, each high only with the next one high, and EN_SETTLE between REL_AMP and
EN_BIAS) and that every output is low while PD is high or POR_N low.

================================== ===== =====================================================
Group                              Cases What is checked
================================== ===== =====================================================
reset at time zero                 1 + 1 outputs known and low 1 ns after time zero (counted in
                                         ``reset_unknowns``), static clock in reset, then a wake
wakes                              5     the edge of every step, a late BIAS_OK, no BIAS_OK,
                                         a runt first edge at the release, POR_N low with PD low
PD during each step of a wake      12    PD for 5 cycles and a 0.3 ns PD runt in each of the six
                                         steps, then a full wake with every step timed
PD runt and POR_N pulse in READY   2     a full wake after each
settle flag                        4     a wake that never settles (READY low for 600 cycles),
                                         a flag that drops every 43 cycles, a late flag that
                                         drops once, a flag that drops in READY
loss of bias                       3     READY low on the fourth edge with the other outputs one
                                         edge apart, a one-cycle loss ignored, a loss in amp
partial resets                     57    every nonempty subset of the bits of every code cleared
                                         with the clock stopped: outputs of the step below the
                                         first clear bit, READY only in the ready code, then a
                                         full wake
random starts                      128   every value of the step register with four seeds for
                                         the count, the run, the synchronisers and EN_SETTLE,
                                         which must end in READY with every output high
================================== ===== =====================================================

The partial resets write the RTL register through a hierarchical reference, and in the gate
netlist they force the inverted reset inside each chosen flop, whose instance the runner finds
in the netlist. Every run gave 428 passed, 0 failed and ``reset_unknowns = 0``.

The seq bench (``tclsh tests/seq/bench.tcl``) runs the self-checking bench around the real-number
model, ``tests/model/run.tcl``, and then the runner above on both views. It prints
``failures = N``, the model bench's failures plus the failed cases of the runner, and
``reset_unknowns = N``. It fails when the model runner is missing, prints no single
``failures = N`` line or stops, and when the runner above cannot run. The planted fault
``tests/faults/seq_ready_early.patch`` decodes READY from the amp code. Applied to a copy of the
project and rebuilt with ``make build``, it gave ``failures = 186`` (102 from the bench around the
model and 84 from the sequencer's own cases), and the clean-clone CI run of db8f0f2 caught it
through the sequencer_bench row.

``benches/seq_cosim.inc`` puts the RTL into an ngspice deck through d_cosim and Icarus. The input
bridges switch at half of VDD with 10 ps of delay, the logic has 300 ps of output delay, and
the output bridges have 1 ns edges as from a kit buffer.

OpenROAD flow
-------------

``tclsh flow/run.tcl`` (the flow bench, and ``make flow``) runs the kit's stock OpenROAD flow at
``FLOW_HOME`` (``/opt/orfs/flow`` unless set) on the RTL with ``flow/config.mk``, on two threads,
with every output under ``build/flow``. It does not run the flow's own ``make lvs``.

========================= =================================================================
Setting                   Value and reason
========================= =================================================================
CORNERS                   slow fast, both repaired, Liberty at 1.08 V, 125 C and 1.32 V, -40 C
derate                    0.95 early, 1.05 late, in ``flow/sulva_seq.sdc``
clock                     20 ns, defined at ``u_aon_clock_run/Y``, the output of the clock
                          stop pair, so the tree is built behind it
false paths               from PD, POR_N, BIAS_OK, SETTLED and CLK, which are asynchronous
                          and synchronised
HOLD_SLACK_MARGIN         0.1 ns (SETUP_SLACK_MARGIN 0.1 ns)
CTS_CLUSTER_SIZE          8, because Liberty's fanout limit of 8 binds the clock tree too
CTS_BUF_DISTANCE          100 um
MAKE_TRACKS               0.48 um in x and 0.42 um in y on Metal1 to Metal5
FASTROUTE_TCL             layer adjustment 0.3
FILL_CELLS                sg13g2_fill_1 and sg13g2_fill_2, no decap cells
dont_touch                the latch, its chain and the gates around it, the clock stop pair
GPL_TIMING_DRIVEN         0, because the timing-driven placer cannot buffer a net with a
                          dont_touch load (note on dont_touch in the flow)
========================= =================================================================

A hook after the final report writes the worst setup and hold slack of each corner on the
extracted routing, and the script prints the worst of the two corners and the violations left by
the detailed router (from its log, or its report if that lists more). It exits non-zero when the
flow stops or a figure cannot be read. One run gave:

================= ======== ===================================
Figure            Value    Corner
================= ======== ===================================
setup_slack_ns    18.27    slow (fast 19.32)
hold_slack_ns     0.124    fast (slow 0.295)
route_violations  0        detailed router, after 3 iterations
================= ======== ===================================

It took 68 s of wall time, 66 s of user and 18 s of system CPU. The final netlist holds every
dont_touch cell by name.

PD width sweep
--------------

``make pdsweep`` runs the gate netlist as kit-cell transistors at typical in two ngspice decks
(``benches/pdsweep_high.sp`` and ``benches/pdsweep_low.sp``, configuration
``benches/pdsweep.toml``), with ideal sources for the supply, POR_N, BIAS_OK and SETTLED and CLK
through 50 Ohm with 0.5 ns edges. PD is high until 100 ns, so the sequencer wakes to READY, and
then gets ten pulses of 0.1, 0.2, 0.3, 0.5, 1, 2, 5, 10, 20 and 40 ns, 1.3 us apart, each through
50 Ohm with 20 ps edges. In one deck every pulse starts 2.5 ns into the high half of CLK, in the
other 2.5 ns into the low half. After each pulse the deck reads the least value of every output over 300 ns
and the rise of each output after it. A pulse passes as no change when every output stayed above
75% of VDD, and as a full wake when every output fell below 15% of VDD and then rose in step order
(EN_SETTLE with REL_BIAS) with READY high again 1.28 us after the pulse. Anything else counts as a
partial wake, and ``make pdsweep`` fails on any. The log is ``runs/pdsweep.log``.

Every one of the 20 pulses gave a full wake, in both halves of CLK, and none was a partial wake.
Even the 0.1 ns pulse set the latch, so none passed as no change. ``hold`` stayed high for the
pulse plus about 1.5 ns:

============ ============================ ============================ ==============================
PD pulse     ``hold`` high, CLK high half ``hold`` high, CLK low half  READY after the pulse (high/low)
============ ============================ ============================ ==============================
0.1 ns       1.64 ns                      1.64 ns                      1.038 / 1.048 us
0.3 ns       1.74 ns                      1.74 ns                      1.038 / 1.048 us
1 ns         2.44 ns                      2.44 ns                      1.038 / 1.048 us
5 ns         6.44 ns                      6.44 ns                      1.038 / 1.048 us
40 ns        41.44 ns                     41.44 ns                     1.078 / 1.088 us
============ ============================ ============================ ==============================

So the shortest power-down that reaches the flops is about ten times their largest minimum reset
width. The other widths are in ``runs/pdsweep.log``. Each deck took about 3,700 s of ngspice CPU
(3,693 s and 3,666 s), which is why the sweep stays outside CI. It was run at typical only.
