# sulva_seq: standby testbench stops as BIAS_OK rises behind the header

With the header on the sequencer (w=8u l=0.13u ng=4, four sg13g2_decap_8 cells on vdds) the standby
testbench stopped with "timestep too small, trouble with node tap" at 1.3127 us at fast_hot and at
2.107 us at typical, with ``tran 1n`` as well as with coarser steps. A hand run of the fast_hot deck that
printed vdds, TAP, EN_BIAS and BIAS_OK showed vdds at 1.318 V and TAP steady, with BIAS_OK rising
through 0.75 V at the last point. BIAS_OK comes from a small inverter in sulva_bias, which also drives
the start-up leg, and it went straight to the first synchroniser flop, which sits on vdds.

Hand runs of the same deck at fast_hot:

| Change | Result |
|---|---|
| header replaced by 1 Ohm | past 1.3127 us (stopped by hand at 1.47 us) |
| settle detector removed | stopped at 1.3127 us |
| ``.options rshunt=1e13``, or ``gmin=1e-11`` | stopped at 1.3127 us |
| header w=4u, no decap cells | stopped at 5.2067 us, as BIAS_OK rose on the warm wake; vdds drooped to 1.078 V at clock edges |
| header w=4u, no decap cells, ``method=trap`` | stopped at 1.3121 us |
| w=8u header with decap cells, a kit buffer on VDD between BIAS_OK and the flop | past 1.3127 us (stopped by hand at 1.33 us) |

**Attempt with buffers.** BIAS_OK and SETTLED now each pass an always-on kit buffer (u_aon_bias_buf,
u_aon_settle_buf) before their synchronisers. With them the standby testbench at typical
(``signoff sim signoff/sulva.toml standby --corner typical``) still stopped the same way at 5.2886 us,
0.29 us into the warm wake. In the clean-clone CI run of the merged macro it ran through at typical
and fast_hot and stopped at slow_cold, 1.34 us into the run.

## Cause

The slow_cold stop was reproduced with the old timeline (``signoff sim ... standby --corner
slow_cold``): 1.34459 us, 0.14 us after PD fell, with every node saved. TAP sat at 0.7501 V up to the
last point, and nothing with a hard edge reaches it. The last point was 4 ns after a falling CLK
edge, with BIAS_OK starting its snap from 0 V (sense_b falling 0.28 V a step). The hand runs below
all use that deck and stop on the same event unless stated.

| Change | Result |
|---|---|
| as built, default sparse solver | stopped at 1.34459 us, node tap |
| BIAS_OK into the sequencer through a zero-load copy (diagnostic only) | stopped at 1.34449 us, node pd |
| 10 fF more on BIAS_OK | stopped at 1.34601 us, BIAS_OK at 0.58 V, node vdd |
| ``.options klu`` | ran through to 1.45 us, where it was stopped |

So the named node says nothing about where the trouble is. vdd is set by an ideal source, and Newton
can only fail to converge there when the linear solution itself is no longer accurate. tap and pd
are the first nodes that the convergence check visits, and they are high-impedance nodes tied to
large gate capacitance (the input pair through 20 kOhm, the header gate through 50 Ohm).

In the shorter timeline (supply ramp 0.2 us, cold wake at 0.3 us) at slow_cold, with KLU:

| Step control | Result |
|---|---|
| reltol=1e-4 (the project's), ``tran 2n`` | through the whole cold wake to 2.5 us, where it was stopped |
| reltol=1e-3 | stopped at 0.444079 us, on the BIAS_OK snap, node pd |
| reltol=1e-4, trtol=70 | stopped at exactly 0.444079 us, node pd |
| reltol=1e-4, trtol=70, ``uic`` | stopped at exactly 0.444079 us, node pd |
| reltol=1e-3, sense inverters of sulva_bias widened to kit-cell sizes | stopped at 0.4902 us, on a flop edge |
| reltol=1e-3, sense inverters replaced by sg13g2_buf_1 | stopped at 0.4722 us, on a flop edge |

reltol=1e-3 and trtol=70 give the same truncation tolerance, and they stop on the same time point,
so the stop follows the step size that the truncation test allows, not the Newton tolerance or the
start. A larger step over a fast edge (the BIAS_OK snap, or flops switching a few ns after a CLK
edge) fails to converge, and the cuts that follow never recover. A stronger BIAS_OK driver only
moved the stop to the next flop edge. We found no fault in the circuit. The header and decap cells
on vdds, the input buffers and the TAP node were each ruled out by the runs above.

**KLU.** A version of the standby testbench with KLU (``.options klu``), the project's reltol=1e-4 and
the default trtol carried the netlist of that time through the cold wake at slow_cold. It is a
simulator workaround, and any looser step control brought the stop back.

## Runs with the current netlist

The amplifier has changed since the runs above (stage currents started by the bias lines), and
the KLU testbench (reltol=1e-4, ``tran 2n 4.4u``) no longer gets through the
cold wake at slow_cold. Each corner was run with

    signoff sim signoff/sulva.toml standby --corner typical --out /tmp/sb_typ
    signoff sim signoff/sulva.toml standby --corner slow_cold --out /tmp/sb_sc
    signoff sim signoff/sulva.toml standby --corner fast_hot --out /tmp/sb_ff

These are schematic runs, with the leaf cells from their xschem schematics and the sequencer as
kit-cell transistors. CPU time is ngspice's total analysis time, one thread.

| Corner | Result | CPU time |
|---|---|---|
| typical | still running when it was stopped by hand | over 760 s |
| slow_cold | stopped at 0.445247 us as BIAS_OK snapped high on the cold wake (node tap) | 83 s |
| fast_hot | stopped at 0.797334 us, 0.497 us into the cold wake (node pd) | 139 s |

No corner printed the standby figures. Even a run that goes through would not fit the 6 CPU
minutes a corner that the testbench is allowed, since the cshunt run below took 548 s to reach
3.25 us at slow_cold.

## Attempts

The hand runs were made on copies of the corner's run folder (slow_cold unless named) with ``set
num_threads=1``, one change each, up to 0.6 us or to the stop. The rows marked signoff are whole
runs of the command above with the change in the testbench.

| Change | Result |
|---|---|
| ``itl4=100`` | stopped at exactly 0.445247 us |
| ``cshunt=1e-17`` (0.01 fF on every node) | through 0.6 us in 97 s |
| ``cshunt=1e-17``, signoff | slow_cold reached READY on the cold wake at 2.212 us and stopped at 3.24715 us, 0.247 us into the warm wake, after 548 s. Typical stopped at 0.666471 us after 113 s. |
| ``cshunt=1e-17``, trtol=70 | stopped at 0.444083 us after 43 s, half the time the as-built run took to the same point. Typical stopped at 0.423547 us. |
| ``cshunt=1e-17``, ``method=trap`` | through 0.6 us in 77 s, with 8859 Newton iterations against 12069 |
| ``cshunt=1e-17``, ``method=trap``, ``uic`` | stopped at 0.444564 us |
| ``rshunt=1e12`` (1 TOhm from every node to ground) | through 0.6 us in 82 s. The operating point converged in 21 iterations, where the as-built deck fails gmin and source stepping and falls back to the transient start. |
| ``rshunt=1e12``, trtol=70, signoff | slow_cold stopped at 0.444079 us, fast_hot at 0.420678 us |
| ``rshunt=1e12``, signoff | typical stopped at 0.424592 us after 40 s. slow_cold reached READY on the cold wake at 2.272 us and stopped at 3.14612 us, 0.146 us into the warm wake, after 577 s. fast_hot ran through in 754 s (figures below). |

The one whole run is fast_hot with ``rshunt=1e12``, from the signoff command above (schematic). The
shunt adds at most 6 nA to the supply current (1.32 pA at each of fewer than 4675 nodes).

| Figure | fast_hot |
|---|---|
| pd_current_ua | 0.554 |
| active_uw | 438.4 |
| ready_cold_us | 1.611 |
| ready_us | 3.911 |
| line_awake_error_mv | 0.142 |
| CPU time | 754 s |

Every change that alters the step sequence moves the stop, and none removes it (itl4=100 leaves the
sequence as it was). On the slow_cold cold wake the stop is the BIAS_OK snap, about 5 ns after a
falling CLK edge (a rerun of the as-built deck with every node saved). The other stops were not
traced. Whether a corner gets past such an event depends on where the steps fall. The shunt to
ground gives every node a DC path and cures the operating point, which points to nodes without a DC
path of their own. The saved-node run shows inner nodes of the sequencer's cells at -0.30 V
and 1.29 V. The shunt does not cure the transient, and we have not found the device whose Newton iterations
fail.

The CPU time is a separate problem. In the slow_cold deck with cshunt up to 0.6 us, Newton takes
about four iterations a time point, a quarter of the time points are rejected, and 90 of the 97 s go
to loading the matrix of 4675 equations, that is, to evaluating the PSP devices, most of them in the
sequencer's cells. In the as-built deck an awake clock edge is followed by 38 to 55 time points
within 3 ns, against 12 to 14 in power-down. The cold wake at slow_cold raises READY at 2.21 to
2.27 us (cshunt and rshunt runs), about 0.25 us before PD rises, so the timeline has no slack there. The
trapezoidal rule saves a quarter of the iterations and trtol=70 half of the time, but neither gets
past the stop.

Because the KLU version stopped at fast_hot too, where the power-down current is judged, the testbench in the product stays on the default solver and its earlier timeline, which ran through at typical and fast_hot in the last clean-clone CI run and stops at slow_cold. The awake line stays on the pending list.

## After the settle run went to 48 edges

The current testbench (default solver, ``tran 1n 7.8u``) ran through at fast_hot with the 32-edge
sequencer and the extracted amplifier core (``signoff sim signoff/sulva.toml standby --corner
fast_hot``): pd_current_ua 0.550, active_uw 430.5, line_awake_error_mv 0.145. With SETTLE_RUN at 48
the gate netlist of the sequencer changed, and in the clean-clone CI run the testbench stopped with
"timestep too small" at every corner during the cold wake: 1.78 us at typical (node pd), 1.95 us at
slow_cold and 1.70 us at fast_hot (node tap), after 263, 339 and 246 s of CPU.

Hand runs of the CI run folders, one change each:

| Change | Result |
|---|---|
| ``rshunt=1e12``, typical | past the cold wake, stopped at 5.12 us on the warm wake after 815 s |
| maximum step 0.5 ns (``tran 1n 7.8u 0 0.5n``) | ran through at typical and fast_hot, 1546 and 1499 s of CPU; stopped at slow_cold at 2.49 us (node tap) in the clean-clone CI run |
| the 32-edge sequencer netlist in the same decks, typical and fast_hot | past the stop points, still running after 20 CPU minutes, when they were stopped |

So the stop again follows the step sequence and not the circuit. A smaller ceiling on the step gets
typical and fast_hot through, where the power-down current and the active power are judged, but not
slow_cold. **Partial fix.** The testbench now holds the step to 0.5 ns. The hand runs read:

| Corner | pd_current_ua | active_uw | line_awake_error_mv | ready_us | CPU |
|---|---|---|---|---|---|
| typical | 0.034 | 269.8 | 0.069 | 6.231 | 1546 s |
| fast_hot | 0.549 | 430.5 | 0.145 | 6.231 | 1499 s |

A hand run that was meant for slow_cold read figures as well, but its deck still set the supply
sources to 1.2 V, so it was not a slow_cold run and is not counted. The awake line stays on the
pending list for slow_cold. The settle run stays at 48 edges, because READY rose early in two of
ten mismatch samples with 32 (note on the cold-wake settle run). The testbench now takes about 25
CPU minutes a corner, over the 6 minutes that it is allowed, so that limit stays open.

## With the PD latch

The sequencer now has its PD latch, a delay chain and step codes that only add bits, and its gate
netlist comes from Yosys's write_spice. Hand runs of the standby testbench with that netlist
(``signoff sim signoff/sulva.toml standby --corner fast_hot`` and ``--corner slow_cold``, extracted
amplifier core, the rest schematic):

| Corner | Result | CPU |
|---|---|---|
| fast_hot | ran through: pd_current_ua 0.651, active_uw 437.4, line_awake_error_mv 0.145 | 1907 s |
| slow_cold | stopped at 5.27499 us, 0.27 us into the warm wake, node clk | 1259 s |

The stop moved from the cold wake (2.49 us) to the warm wake with the new netlist, which again
follows the step sequence, so the awake line at slow_cold stays on the pending list. The power-down
current rose by 0.1 uA with the always-on latch and delay cells (seqleak 0.235 uA at fast_hot).
