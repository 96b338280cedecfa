Design review
=============

The plan was reviewed before any design work by reviewers who saw only the requirements and the plan. They worked failing cases by hand, with device figures from the kit's process specification, models and Liberty files, and ran no simulation. A second reading of the plan added the two cases S1 and S2. Each row gives the case, its severity, what the design does about it and the bench, figure or test that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A clock-gate cell, synchroniser flops and a clock buffer on the free-running 50 MHz clock draw 3 uA or more at fast_hot in power-down, against 1 uA for the whole macro.
     - high
     - CLK is stopped at the pin by one static gate on raw PD, placed first after the port, and the synchronisers sit behind it.
     - standby bench, pd_current_ua at fast_hot; seqleak bench with the clock running; sequencer Icarus test (static internal clock in power-down)
   * - R2
     - About a dozen flops leaking 20 to 40 nA each at fast_hot may take more than the sequencer's 0.3 uA share.
     - high
     - The sequencer is kept small (one state register, two synchronisers). A PMOS header is the fallback if the share is exceeded.
     - seqleak bench, sequencer_pd_ua at fast_hot (project row, at most 0.3 uA): missed at 0.49 uA without a header, 0.136 uA with the PMOS header of C8 in the last clean-clone CI run
   * - R3
     - On the first wake every held node is at 0 V, the beta multiplier can collapse when the lines are reconnected, the line slews for over 1 us, and a fixed short count raises READY early.
     - high
     - bias_ok gates the release of the bias lines, the start-up leg stays armed until the lines are charged, por_n resets the sequencer at power-up, and every wake waits the full count before READY (see S1).
     - macro bench cold wake, ready_margin_ns (project row, at least 0 ns), once 1.4 us early at slow_cold (note on the cold wake) and met since the settle detector (C2), 635 ns least in the last clean-clone CI run; first_wake bench, first_wake_ready_margin (project row), 512 ns least over 30 mismatch samples at slow_cold in that run; startup bench case 3
   * - R4
     - A PD runt or a random power-up state resets only some flops, and with the clock gated in the READY state nothing corrects it.
     - high
     - One encoded state register with decoded outputs, READY only in the final code, and the clock gated only there.
     - sequencer Icarus test from random states and with a PD runt during READY
   * - R5
     - With the first-cut capacitors the output pole and the doublets land below fu, and the phase margin is 45 to 53 degrees.
     - high
     - fu of 5 MHz, Cc2/Cc1 near 6, stage-3 current chosen so that both doublets sit between 1.2 and 1.4 fu, Rc set by the cancellation rule less the node and switch resistance.
     - loop bench, phase_margin_deg, ugf_mhz and the doublets at each corner: the phase margin is at least 64.3 degrees and both doublets are above fu, but fu is 2.1 to 3.4 MHz and the Rc values are not the rule's (C6, C17)
   * - R6
     - The wake figure found the wrong crossing (the last exit over the whole run, or the PD droop).
     - high
     - The last entry into final +- 1 mV, searched from each PD fall to the first kick, final from the last 200 ns of the run.
     - known-answer tests of the measure include on synthetic waveforms (tests/cases), garbled and missing traces fail
   * - R7
     - n1 and n2 drift when isolated, and the M10 gate shares charge with n1 at wake, so the line jumps 10 to 40 mV.
     - high
     - The M10 and M11 gates stay on n1 and n2, a series switch in each output leg opens the line, and out_en closes one cycle before rel_amp.
     - macro bench, LINE excursion after rel_amp and n1, n2 against their operating values, both wakes. The warm-wake excursion was 43 to 67 mV against the 5 mV of the plan, and reads 2.5 to 4.0 mV on the extracted core after C1 and C18
   * - R8
     - The stage-1 stack does not fit at slow_cold with long-channel PMOS thresholds, and a 0.2 um pair adds 2.4 mV of offset.
     - high
     - Pair L 0.4 to 0.5 um in weak inversion, load overdrive 0.1 to 0.13 V, both inequalities checked with thresholds from a slow_cold operating point.
     - headroom bench at every corner (project row, least margin at least 0 mV, missed by the stage-2 tail); offset bench, 30 samples
   * - R9
     - M10 leaves saturation at ff, 85 C, 1.08 V, where the bias current rises.
     - medium
     - Load overdrive set from M10's headroom at that crossing, and pair 2 at the same length as load 1.
     - headroom bench; the crossing run outside CI
   * - R10
     - Long channels leak more in this kit, so a long M11 or long cascodes would droop the line.
     - medium
     - Off devices in power-down paths are short-channel or stacked, and the line droop is budgeted at 10 mV in 20 us.
     - standby bench; macro bench warm wake after 20 us of power-down
   * - R11
     - Transmission gates on mid-rail nodes barely conduct at slow_cold.
     - medium
     - Switches have a source at a rail where possible, and mid-rail switches have a negative Vgs when off.
     - per-node hold table in the amplifier design note; macro bench at slow_cold
   * - R12
     - A gate-level standby run over 20 us of power-down would take about 40 CPU minutes.
     - medium
     - The standby bench averages 1 us of power-down after a settled wake, and CI prints each bench's CPU time.
     - standby bench; CI log
   * - S1
     - After a power-down much longer than 20 us (1 ms of frame blanking) the held nodes have drifted, but a warm flag would still choose the short count and raise READY about 1 us early.
     - high
     - The warm flag and the short count were dropped. Every wake waits the full 75 cycles after rel_amp, because the sequencer cannot time a sleep with its clock stopped.
     - sequencer RTL test; a 1 ms sleep case is on the pending list
   * - S2
     - A standby run that starts from the power-down operating point finds every held node already leaked to equilibrium, so it can read 0.7 uA where the sleeping macro draws 1.05 uA.
     - high
     - The standby bench wakes the macro, lets it settle, asserts PD and averages the supply current over 1 us once the entry transient is over, with the nodes still held.
     - standby bench, pd_current_ua at fast_hot

Review of the first whole circuit
---------------------------------

The first whole circuit (every block as transistors, the RTL sequencer in d_cosim) was then run at its three corners, at the crossings and in mismatch, and its waveforms were read node by node at slow_cold. The findings below were measured on that circuit, except C12 to C16, which came from a further reading of the revised plan by hand arithmetic, and C17 to C19, which came from the extracted core once it was drawn. The covering runs are named as they stand in this version.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The warm wake is a large-signal event. Three switching events move n1 and n2 by 30 to 200 mV, LINE rings for 1.5 us, and the warm wake takes 2.00 us at slow_cold and 2.25 us at ss, 1.32 V, -20 C.
     - high
     - The stage currents restart with the bias lines, five cycles before the holds close, with d1, d2 and nrep tied to their mirror levels, the cascode pass is NMOS, stage 2 is switched at its mirror source, and the hold switches have dummies (design note of sulva_ota, section on the hold network).
     - macro bench, wake_us at every corner and wake_slow_high_supply; wake_excursion and n1_at_out_en rows, with the event figures of the warm wake.
   * - C2
     - READY from a fixed count rises before LINE is valid, 1.44 us early on the cold wake at slow_cold.
     - high
     - READY comes from the settle detector sulva_settle after at least AMP_MIN cycles in the amp step, with the flag high for the last SETTLE_RUN (32) cycles and no time-out.
     - macro and macro_pdlow benches, ready_margin at every corner and ready_margin_slow_high_supply; sequencer Icarus test of a wake that never settles
   * - C3
     - READY ignores bias_ok after the bias step.
     - high
     - READY is gated by the synchronised bias_ok in the final step, the clock runs while awake, and a loss for 2 samples sends the sequence back to its bias step.
     - sequencer Icarus test that drops bias_ok during READY
   * - C4
     - The phase margin is 48.1 degrees and the gain 70.7 dB at ff, 1.08 V, 85 C, where the stage-1 pair leaves saturation.
     - high
     - The pair's bottom segments are shorter (0.13 um) and the pair wider (64 um), which raised the margin there.
     - loop bench rows phase_margin_fast_low_supply, dc_gain_fast_low_supply and dc_gain_slow_hot, on the extracted core
   * - C5
     - The cascode-gate pass switch is too slow at ss, 1.32 V, -20 C, so start-up takes 2.23 us.
     - high
     - The pass is a stacked NMOS with its middle node tied off in power-down.
     - startup bench, bias_startup_slow_high_supply; macro bench, wake_slow_high_supply
   * - C6
     - Rc2 was chosen by a sweep, not by the rule.
     - medium
     - Rc1 and Rc2 came from the rule with Cc2 kept at 4.6 pF and the Cc2 doublet placed at 1.1 fu, which set Cc1 (design note of sulva_ota, section on applying the rule). On the extracted core the rule's Rc1 left the Cc1 inner-loop pair over 0 dB (C17), so Rc1, Rc2, Cc1 and Cc2 were sized again on the extracted netlist and no longer follow the rule. That conflict is written down in the design note, section On the drawn core.
     - doublet bench, doublet_cc1 and doublet_cc2 rows, and the loop bench's gain margin, on the extracted core
   * - C7
     - The stage-2 tail is in triode at every corner.
     - medium
     - Still open. Three sizings were tried and are recorded in the failure notes of sulva_ota. The one that meets the three corners loses the gain rows at ff, 1.08 V and ss, 85 C, because the sum of the pair and tail margins does not depend on the load and is negative at slow_cold and at both crossings.
     - headroom bench, headroom row (pending)
   * - C8
     - The sequencer's flops leak 0.49 uA at fast_hot against a 0.3 uA share.
     - medium
     - The flops sit behind a PMOS header driven by PD, with the clock stop gate always on.
     - seqleak bench, sequencer_leakage row; standby bench, pd_current
   * - C9
     - A PD runt can reset part of the sequencer.
     - medium
     - Closed. PD and POR_N set an always-on kit latch that only PD seen low through four sg13g2_dlygate4sd3_1 clears, and the latch alone drives the synchroniser resets, the clock stop gate and the header, so every pulse it catches lasts at least the chain delay (sequencer design note, section Power-down latch).
     - ``make pdsweep`` (runs/pdsweep.log): PD pulses of 0.1 to 40 ns in both halves of CLK on the gate netlist as transistors at typical, all 20 a full wake with the latch held at least 1.64 ns; sequencer Icarus test, PD for 5 cycles and a 0.3 ns runt in each step
   * - C10
     - The sequencer tests cannot see unknowns.
     - medium
     - Closed. An unknown monitor on every output runs from time zero at every output change and CLK edge, two runs start at time zero in power-down (PD high, and POR_N low), and 128 seeded random starts cover every value of the step register.
     - sequencer Icarus test on the RTL and the gate netlist (428 passed, 0 failed, reset_unknowns 0); seq bench, sequencer_bench and sequencer_reset rows
   * - C11
     - The standby bench takes about 800 CPU seconds a corner.
     - medium
     - Still open. With the sequencer's header the standby bench stopped with 'timestep too small', and a KLU solver, shunts and a shorter timeline each moved the stop. With the step held to 0.5 ns it runs through at typical and fast_hot but still stops at slow_cold, and with the PD-latch sequencer it took 1,907 CPU seconds at fast_hot (failure note of the sequencer on the header time step).
     - CPU time of each bench, printed by CI; awake_line and standby_cpu on the pending list
   * - C12
     - The Cc2 doublet cannot reach its target by Rc2 alone, because the mid-node impedance is 0.72/gm1.
     - high
     - The pair's bottom segments are shorter than the top ones, so f rises to about 0.9 and r_m falls. The printed bound is 1.13 to 1.17 against 1.15.
     - doublet bench, bound, r_m and f at every corner; doublet rows
   * - C13
     - An excursion row measured from final fails on droop alone.
     - high
     - The excursion counts only how far LINE leaves the band between its value at PD fall and final, and n1 at out_en is a row of its own.
     - known-answer tests of the wake and event measures (tests/cases); wake_excursion and n1_at_out_en rows
   * - C14
     - An OR of PD with its delayed copy does not stretch a runt.
     - high
     - Closed. The PD latch of C9 replaces the OR. The step codes are 00000, 00001, 00011, 00111, 01111 and 11111, each output is the AND of its bit and every bit below it, and a code with a gap falls to the step below the gap, so clearing bits never makes a later step and READY needs all five.
     - sequencer Icarus test that clears every nonempty subset of bits of every code (57 cases on each view); ``make pdsweep``, every runt from 0.1 ns on held for at least 1.64 ns
   * - C15
     - A small-signal wake never leaves the settle window, so the flag alone would raise READY early.
     - high
     - READY waits at least AMP_MIN cycles in the amp step, set from the slowest measured warm wake plus 30%, and the flag high for the last SETTLE_RUN (32) cycles.
     - macro bench ready_margin at every corner; sequencer design note for the runs that set AMP_MIN
   * - C16
     - Turning the detector off at READY kicks TAP.
     - medium
     - The detector stays on from the leg step until PD, and its flag is ignored after READY.
     - settle bench, TAP and LINE steps at the enable edges; macro bench kicks_met
   * - C17
     - On the extracted core the wiring on the stage-1 mirror gate g1 and on the stage-2 mirror brings the Cc1 inner-loop pole pair down to 10 to 13 MHz. With the rule's Rc1 the loop gain rose over 0 dB there (gain margin -11.5 dB at slow_cold), and with less than about 9 dB of margin the cold wake at slow_cold rang at 8 MHz inside the settle window, so READY rose 2.4 us early.
     - high
     - Rc1, Cc1 and Cc2 sized on the extracted loop, g1, d1, fbl and fbr on local risers next to their devices (g1 from 128 to 51 fF), and the loop measure reads the phase margin at every fall through 0 dB.
     - loop bench on the extracted core, gain_margin at every corner (12.8 dB least); macro bench, ready_margin at slow_cold; known-answer cases measure_loop_rhp_pair and measure_loop_notch_first
   * - C18
     - The drawn hold stack's middle node h2 carried 56 fF of wiring and sat beside n2, and REL and RELB ran beside n1 and n2, so the warm-wake excursion on the extracted core read 18 mV against 2 mV on the schematic.
     - high
     - h2 is filled from d2 at out_en (MH2D and MH2T on OUTENB), its tracks lie beside the rail and held bias lines, and the control lines run at the top of each channel.
     - macro bench on the extracted core, wake_excursion and n1_at_out_en at every corner
   * - C19
     - The first wake after power-up rang up to 3 us at slow_cold and READY rose early in mismatch samples, because the PMOS hold stack cuts n2 from d2 below 0.6 V.
     - high
     - An NMOS stack beside it.
     - first_wake bench rows, 30 samples
