sulva_seq
=========

sulva_seq is the wake sequencer of SULVA. After PD falls it enables the bias core, releases the
bias lines and turns on the settle detector, closes the output legs, releases the amplifier and
finally raises READY, one step at a time on the 50 MHz clock. READY comes from the settle
detector and a minimum count together, and it falls again if the bias is lost. The RTL is
``rtl/sulva_seq.sv``. Yosys maps it onto sg13g2_stdcell (``syn/sulva_seq.ys``) and
``syn/v2spice.tcl`` turns the gate netlist into the SPICE subcircuit ``build/seq/sulva_seq.spice``
with the ports ``VDD VSS CLK PD POR_N BIAS_OK SETTLED EN_BIAS REL_BIAS OUT_EN EN_SETTLE REL_AMP
READY``. The same script adds the PMOS header and its decoupling.

Ports
-----

========= ========= ===========================================================
Port      Direction Function
========= ========= ===========================================================
CLK       input     50 MHz, free-running while awake, may stop in power-down
PD        input     power-down, high resets everything, asynchronous; gate of the header
POR_N     input     from sulva_bias, low while VDD ramps
BIAS_OK   input     from sulva_bias, high while the core runs, asynchronous
SETTLED   input     from sulva_settle, high while LINE is inside the window, asynchronous
EN_BIAS   output    runs the bias core and its start-up leg
REL_BIAS  output    joins the bias lines to the running core
OUT_EN    output    closes the series switches of the output legs
EN_SETTLE output    runs the settle detector, from the lines step until PD
REL_AMP   output    ungates the cascodes, reconnects n1, n2, Cc1 and Cc2
READY     output    LINE is valid
========= ========= ===========================================================

Every output is low while PD is high or POR_N is low.

Steps
-----

The step is held in one register: a 3-bit phase and a 5-bit cycle count that is cleared on every
phase change and saturates at 31. Every transition, the return paths included, changes exactly
one phase bit, and the output decode is built from hand-placed kit cells in which every phase bit
has one path to each output, so a step change cannot glitch an output. The last column gives the
clock edge after PD falls on which the step is first entered, with BIAS_OK and SETTLED already high.

======= ===== ===================================== ============================================ =====
Step    Phase Outputs high                          Leaves when                                  Edge
======= ===== ===================================== ============================================ =====
sync    000   none                                  next edge
bias    001   EN_BIAS                               count 3 and BIAS_OK synchronised             3
lines   011   + REL_BIAS, EN_SETTLE                 count 3, or to bias on a bias loss           7
leg     111   + OUT_EN                              next edge, or to drop on a bias loss         11
amp     110   + REL_AMP                             count AMP_MIN - 1 and SETTLED synchronised   12
                                                    for the last SETTLE_RUN edges, or to back
                                                    on a bias loss
ready   100   + READY                               PD or POR_N, or to drop on a bias loss       37
drop    101   EN_BIAS, REL_BIAS, OUT_EN, EN_SETTLE  next edge, to bias, or to leg if the bias
                                                    is back
back    010   EN_BIAS, REL_BIAS, EN_SETTLE          next edge, to lines
======= ===== ===================================== ============================================ =====

EN_SETTLE is a flop of its own. It is set on entry to any phase with bit 1 or bit 2 set and
cleared only by the reset, so once the detector is on it stays on until PD, across a bias loss
too. With the defaults (AMP_MIN = 19, SETTLE_RUN = 48) and both flags high from the release, the
count alone would allow READY on edge 31, but the settle run is only full on edge 52, so READY
rises on edge 53, 1.06 us after the release. In the macro the flag cannot be high before the
detector is turned on in the lines step, so READY comes later still.

There is no time-out. A wake whose settle flag never comes stays in amp with READY low while the
amplifier keeps driving LINE. The flag is only read in amp, so a kick during READY cannot drop
READY.

A bias loss is BIAS_OK low at the output of its synchroniser. From ready the sequence goes to
drop, which takes READY and REL_AMP low on that edge, and then to bias, which opens the output
legs and holds the bias lines. READY therefore falls on the third clock edge after BIAS_OK falls.
From amp the way back passes back and lines. The sequence then waits in bias for BIAS_OK and runs
the full wake again.

Parameters
----------

========== ======= =============================================================================
Parameter  Default Reason
========== ======= =============================================================================
AMP_MIN    19      the slowest warm wake measured, 0.447 us, plus 30%, counted from the earliest
                   edge on which the amp step can begin (see below)
SETTLE_RUN 48      the cold wake at slow_cold rings inside the detector window before it is within
                   1 mV; on the extracted core 32 edges raised READY up to 170 ns early in two of
                   ten mismatch samples (note on the cold-wake settle run)
========== ======= =============================================================================

AMP_MIN covers the small-signal part of a warm wake, which never leaves the detector window. We
take the slowest warm wake measured anywhere and add 30%, which gives the earliest time after PD
falls at which READY may rise:

================================ ========= ===============================================================
Case                             wake_us   Run
================================ ========= ===============================================================
slow_cold, mismatch 9 and 10     0.456     ``make mc``, ``macro --corner slow_cold --samples 10``
slow_cold                        0.430     ``make mc``, the nominal run beside the samples
ss, 1.32 V, -20 C (crossing)     0.419     ``make mc``, the crossing row of the same run
================================ ========= ===============================================================

All three are macro testbench runs on the extracted amplifier core with the RTL in d_cosim.
1.3 x 0.456 us is 0.593 us. READY cannot rise before edge 12 + AMP_MIN (the table of
steps, with BIAS_OK already high), and the first edge can come at once after PD falls, so edge k
comes no earlier than (k - 1) x 20 ns. We need (11 + AMP_MIN) x 20 ns of at least 0.593 us, which
gives AMP_MIN of at least 18.64, so 19. The earlier value of 119 came from the first-cut amplifier,
whose warm wake took 2.007 us at slow_cold.

AMP_MIN must be set again from the slowest warm wake whenever the amplifier changes.

Clock, header and resets
------------------------

CLK enters one kit gate, ``u_aon_clock_stop`` (sg13g2_nand3b_1), driven by raw PD and POR_N, and
an inverter behind it makes the internal clock. There is no clock gate any more, because READY
watches BIAS_OK and so the clock runs in every awake step.

The cells named ``u_aon_*`` are the always-on set: the clock stop and its inverter, the gate that
makes ``reset_n``, the two flops of the reset synchroniser with their tie cell, a buffer on each of
BIAS_OK and SETTLED, and the six output gates. Every other cell runs from ``vdds``, which a PMOS
header (w=8u l=0.13u ng=4, gate on PD) feeds from VDD, with four sg13g2_decap_8 cells on it. In
power-down ``vdds`` collapses to about 8 mV and the cells behind it stop leaking.

With the header the standby testbench stops with "timestep too small" as BIAS_OK rises on the warm
wake at typical, while it runs through at fast_hot (design note "standby testbench stops as BIAS_OK
rises behind the header"). The same netlist with every cell on VDD (syn/v2spice.tcl without
``-header``) leaks 0.79 uA at fast_hot, so the header is always built in.

``reset_n`` (PD low and POR_N high) clears the reset synchroniser directly. Everything behind the
header is cleared by the synchroniser output ``reset_release``, which rises two clock edges after
PD falls, long after ``vdds`` is up, so no flop there starts from the state it powered up in. The
output gates take ``reset_release`` as their forcing input for the same reason. With raw
``reset_n`` in its place, EN_BIAS and REL_BIAS would pulse while ``vdds`` and the active-low decode
behind it come up. The output gates are NOR or AND types whose forcing input cuts every path from
VDD to VSS, so an input that floats in power-down draws no current.

Bias and settle synchronisers
-----------------------------

BIAS_OK and SETTLED each pass two flops. A run counter of six flops counts the edges on which the
synchronised flag has been high in a row and is cleared by the first low sample.

Size and power-down current
---------------------------

The gate netlist has 98 logic cells, four decap cells and the header transistor. Of the 21 flops
(sg13g2_dfrbpq_1), 2 are in the always-on set. The figures below are transient averages of the
sequencer's own supply in the seqleak testbench (PD high, CLK running, a kit cell on each output on
another supply), with the gate netlist as kit-cell transistors. The first row is the current
netlist (AMP_MIN = 19, a 5-bit count). The other rows were run on the 23-flop netlist that had
AMP_MIN = 119, which drew 0.136 uA at fast_hot as built.

========= ============================ ======================= ======= ========
Corner    Netlist                      I(VDD), 0.5 to 1.5 us   vdds    CPU time
========= ============================ ======================= ======= ========
fast_hot  as built                     0.136 uA                17 mV   78 s
fast_hot  w=4u header, no decap cells, 0.109 uA                8.4 mV  108 s
          no input buffers
typical   as the row above             0.0036 uA               8.4 mV  91 s
fast_hot  no header (no ``-header``)   0.790 uA                        86 s
========= ============================ ======================= ======= ========

Every row comes from ``signoff sim signoff/sulva.toml seqleak``. The first cut drew 0.491 uA at
fast_hot in the same testbench.

READY in the whole circuit
--------------------------

The macro testbench runs the core as transistors with the RTL in d_cosim: a supply ramp with PD high,
a cold wake, 20 us of power-down, a warm wake and ten kicks. The PD-low deck
(``benches/macro_pdlow.sp``) ramps the supply with PD low, so the first wake comes straight from
power-up, and then gives two kicks. The table gives ready_margin_ns in ns, READY's rise less the
last entry of LINE into final +- 1 mV, for each wake. Every figure is from the clean-clone CI run
named in the README (``signoff run signoff/sulva.toml``), with the amplifier core extracted from its
layout, AMP_MIN = 19 and SETTLE_RUN = 48. The run at slow_cold includes its crossing at 1.32 V.

=================== ========= ========= ========= ======= ======================
Corner              cold wake warm wake PD-low    wake_us CPU seconds (ngspice)
=================== ========= ========= ========= ======= ======================
typical             801       839       629       0.392   324, PD-low 108
slow_cold           506       841       488       0.430   334, PD-low 128
ss, 1.32 V, -20 C   758       852                 0.419   322
fast_hot            805       818       192       0.413   317, PD-low 116
=================== ========= ========= ========= ======= ======================

Every margin is positive, and the kicks never dropped READY (kicks_met 10 of 10 in every macro
run). The warm wakes end on the settle run rather than on AMP_MIN, so READY comes about 0.8 us after
LINE is within 1 mV, about 1.2 us after PD falls. Over the ten mismatch samples of ``make mc`` at
slow_cold the least cold-wake margin is 150 ns.

Verification
------------

``tests/seq/run.tcl`` runs the self-checking testbench ``tests/seq/tb_sulva_seq.sv`` in Icarus,
once on the RTL and once on the gate netlist, and closes with a ``N passed, N failed`` line. It
checks the cycle count of every step, the hold in bias without BIAS_OK, that every output is
known and low in reset, that the internal clock is static in power-down and runs in READY, and
that EN_SETTLE rises with REL_BIAS. It covers a runt first edge, PD during the amp step, a 0.3 ns
PD runt and a POR_N pulse during READY. The settle cases are a wake with no flag (READY low after
600 cycles, then up SETTLE_RUN edges after the flag), a late flag that drops for one cycle and
restarts the run, and a flag that drops in READY. The bias cases drop BIAS_OK in READY (READY
low within 3 cycles, outputs back to bias, a full wake once BIAS_OK returns) and in amp. Ten
chosen register values that no reset made and eight seeded random ones must each end in READY
with every output high. Icarus cannot read the kit's timing paths, so the testbench uses the kit
cells without their specify blocks and the simulation has no delays.

``benches/seq_cosim.inc`` puts the RTL into an ngspice deck through d_cosim and Icarus. The input
bridges switch at half of VDD with 10 ps of delay, the logic has 300 ps of output delay, and
the output bridges have 1 ns edges as from a kit buffer.
