sulva_model
===========

sulva_model is the timed real-number model of the SULVA macro in SystemVerilog. The amplifier, the
bias and the settle detector are behavioural, each a module of its own in ``model/``, and the wake
sequencer is the RTL itself (``rtl/sulva_seq.sv`` on the kit's functional cells), instantiated
unchanged. The model runs in Icarus 13 with ``iverilog -g2012``. Its parameters are fitted at each
corner by the model bench from that corner's block runs, and it is held to the transistors on the
warm wake-up time. It also covers what is too long for transistors in CI, such as 1 ms of
power-down, and it carries the self-checking testbench of the sequencer.

Ports
-----

========== ========= ===================================================================
Port       Direction Function
========== ========= ===================================================================
vdd        real in   supply in V, ramped by the testbench
tap        real in   reference tap source in V
clk        input     50 MHz
pd         input     power-down, high resets the sequencer
bias_fault input     testbench only: stops the bias core while high
line       real out  LINE in V, 100 pF
ready      output    READY
en_bias    output    sequencer outputs, brought out for the testbenches
rel_bias   output
out_en     output
en_settle  output
rel_amp    output
por_n      output    power-on reset of the bias model
bias_ok    output    bias core running
settled    output    settle detector flag
========== ========= ===================================================================

Equations
---------

**Amplifier** (``sulva_amp_model``). While the legs are closed, the amplifier is released and the
bias runs, LINE follows a goal through one pole at the unity-gain frequency fu, limited by the slew
rate SR (one value for each direction)::

    goal(t)  = tap * A / (1 + A) + offset + D * exp(-(t - t_rel) / tau_held)
    dLINE/dt = sign(e) * min(|e| / tau, SR),   e = goal - LINE,   tau = 1 / (2 pi fu)

A is the DC gain and t_rel the last rise of rel_amp. The update is exact for a fixed goal: above the
knee |e| = SR tau LINE ramps at SR, and below it e decays as exp(-t / tau). The goal is taken at the
middle of each 1 ns step, which matters only for the held term. LINE is clamped to the rails.

Otherwise LINE floats on its 100 pF and moves by the measured leakage, dLINE/dt = I_leak / C_line,
with the sign of the measurement (positive means LINE rises). Three switching events are charge
steps on LINE: the legs opening at power-down entry (entry step), the settle detector turning on
through TAP (detector kick) and the legs closing on the held gates (leg step).

The held state is the disturbance D exp(-t / tau_held) in the goal. On a warm wake the loop is
released with n1 and n2 slightly off their operating values, and LINE first dips below final before
it recovers, although the held value sits above final. One pole alone cannot do that.

**Bias** (``sulva_bias_model``). por_n is high while vdd is at least the fitted POR_V. bias_ok rises
a fixed time after en_bias (BIAS_OK_COLD_NS on the first start after power-up, BIAS_OK_NS on every
later one) and falls at once with en_bias, with bias_fault or with por_n.

**Settle detector** (``sulva_settle_model``). The flag is high while LINE - TAP lies between the two
fitted thresholds. It follows the window after the entry delay or the leave delay, and a change that
is undone before the flag has followed it is lost, as in the comparators. The detector is valid
SETTLE_ON_NS after en_settle rises and the flag drops with en_settle.

Parameters and their fit
------------------------

The model bench (``tools/model_bench.tcl``, the command bench ``model``) runs four ngspice decks at
the corner that signoff gives it, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the amplifier
core is its extracted layout (capacitance only) and the other blocks their schematics, exactly as the
models configuration simulates them. The loop and settle decks are the project's own loop and settle
benches with their includes made absolute, so their figures are the ones that those rows judge.

========================= ================================================================================
Run                       What it gives
========================= ================================================================================
loop                      dc_gain_db and fu_mhz (the first 0 dB crossing of the loop gain)
settle                    window_high_mv, window_low_mv, the entry and leave delays (worst of the two
                          edges), settle_on_ns
slew                      the awake core as a follower into 100 pF, 200 mV tap steps down and up:
                          slew rate of each direction
wake                      VDD ramp with PD high, cold wake, 10 us of power-down and the fitted warm
                          wake, then 20 us of power-down and the compared warm wake (as in the macro
                          bench), to 42.5 us, with the RTL in d_cosim
========================= ================================================================================

The fit itself is ``tools/model_fit.tcl``. From the wake run's trace it reads, on the fitted wake
(the second PD fall, up to 10 ns before the next PD rise):

* por_v, the supply where por_n passes half of the final supply;
* bias_ok_ns and bias_ok_cold_ns, from en_bias to bias_ok on the warm and the cold wake;
* wake_delay_ns, from the PD fall to rel_amp, which the model must reproduce through the RTL;
* offset_mv, final LINE (mean of the last 200 ns of the fitted wake) less tap A / (1 + A);
* leak_na, from the slope of LINE over the second half of the power-down, times 100 pF;
* entry_step_mv, the rest of the change from PD rise to the middle of the power-down;
* settle_kick_mv and leg_step_mv, the change of LINE from en_settle to out_en (less leakage) and from
  out_en to rel_amp;
* held_step_mv (D) and held_ns (tau_held). For each of 121 time constants from 5 ns to 2 us, D is
  the size that gives the model the largest excursion that the recovery after rel_amp shows beyond
  the pole's own decay, and the time constant kept is the one whose shape fits 800 ns of the
  recovery best on a 1 ns grid. held_rms_mv is what remains. The largest excursion decides when
  LINE last enters the 1 mV band, and a least-squares D averaged it away where the recovery rings
  (note on the held state).

The slew rate is the mean rate between 20% and 80% of each step. That is the rate which sets when a
large recovery ends, and it reads two to three times lower than the peak rate over a few ns.

No parameter is taken from the wake that the model is compared with. The fitted wake follows 10 us
of power-down and the compared one 20 us, so the steps, the leakage and the held-state pair are
carried over from another wake, and the agreement shows how well they predict it. At typical the
model without the held term gives a warm wake of 0.341 us against 0.392 us, and without any of the
switching steps 0.271 us, which is rel_amp itself (hand runs of the model with those parameters set
to zero, from an earlier fit).

The model's own wakes use the same timeline in Icarus (``benches/model_wake.sv``). Its trace is
played back into ngspice through a filesource and measured by the macro bench's wake measures
(``benches/wake_measure.inc``), so the model and the transistors are measured alike: PD fall to the
later of rel_amp and LINE's last entry into final +- 1 mV. wake_error_pct is
100 |model - transistor| / transistor on the compared warm wake. The command fails if a simulation fails, a
measure reports an error, or a figure or trace column is missing, and prints nothing from such a run.

Agreement
---------

From ``make model`` (``signoff sim signoff/sulva.toml model`` at the three corners, recorded in
``runs/model.log``). The transistor figures are the core's extracted layout with the schematics of
the other blocks, and the model figures are from Icarus with that corner's fit.

================================== ======== ========= ========
Figure                             typical  slow_cold fast_hot
================================== ======== ========= ========
warm wake, transistors (us)        0.414    0.453     0.435
warm wake, model (us)              0.417    0.470     0.435
wake_error_pct (%)                 0.72     3.75      0.00
PD fall to rel_amp, transistors    290.9    310.9     290.9
PD fall to rel_amp, model (ns)     290      310       290
READY margin, model (ns)           834      821       816
dc_gain_db                         96.2     100.5     90.0
fu_mhz                             2.70     2.12      3.44
slew up / down (V/us)              0.66/0.59 0.47/0.38 1.06/0.92
leak_na                            0.71     0.57      43.7
droop over the fitted 10 us (mV)   0.87     0.75      5.13
droop over 20 us, model (mV)       0.94     0.81      9.50
entry_step_mv                      0.80     0.70      0.76
settle_kick_mv                     -0.53    -0.46     -0.45
leg_step_mv                        2.86     3.03      2.78
held_step_mv / held_ns             -11.2/33 -19.6/29  -13.6/41
held_rms_mv                        0.38     0.86      0.47
por_v                              0.83     1.04      0.66
bias_ok_ns (warm / cold)           74/74    95/94     62/62
window (mV)                        +26/-26  +21/-22   +33/-32
settle entry / leave delay (ns)    34/51    43/55     30/50
CPU time of the bench (s)          458      491       530
================================== ======== ========= ========

The limit is 15 % at every corner (the specification's model agreement row). When the held-state
pair was fitted to the compared wake itself, the errors read 0.51, 1.40 and 8.96 %; fast_hot was
then worst, because its loop comes back from the held state faster than one pole can, and the pair
fitted to one wake overshot there. A least-squares D on the fitted wake read 26.49 % at slow_cold
once the NMOS hold stack was in (note on the held state).

Long sleep
----------

The bench also runs the model with 1 ms of power-down and the leakage fitted at the corner, and
measures that wake the same way. The project row long_sleep holds long_sleep_ready_margin_ns to at
least 0 at fast_hot, where the line leaks most.

=============================== ======= ========= ========
Figure (model, 1 ms of PD)      typical slow_cold fast_hot
=============================== ======= ========= ========
long_sleep_droop_mv             7.9     6.4       437.7
long_sleep_wake_us              0.347   0.353     0.898
long_sleep_ready_margin_ns      904     938       873
=============================== ======= ========= ========

At fast_hot the line drifts up by 0.44 V in 1 ms, out of the detector window, and the wake slews
back, so READY waits for the detector's run. The leakage is taken as constant, as measured over the
last 5 us of the fitted 10 us power-down near 0.75 V.

The same wake was run once on transistors at fast_hot with ``make long_sleep`` (extracted core, the
RTL in d_cosim, the clock held low from 10 us to 2 us before the wake, recorded in
``runs/long_sleep.log``). LINE drifted up by 372.6 mV, the wake took 0.632 us and READY rose 899 ns
after LINE was valid. The model's constant leakage overstates the drift by 17 %, because the real
leakage falls as LINE rises towards VDD, and its slew-limited return is slower than the transistors'
(0.898 against 0.632 us). READY is truthful in both.

Tests of the fit
----------------

``tests/run_model.tcl`` (in ``make test``) runs the fit on synthetic traces that
``tests/cases/model_cases.tcl`` writes afresh into ``build/``. The slew case has unequal rates
(1.0 V/us down, 0.5 V/us up), so a swapped direction or a factor of 2 fails. The wake case has every
event at a known time and size, a negative leakage of 10 nA and a recovery built from the model's own
equation (fu 2 MHz, D = -8 mV, tau_held = 40 ns), so a swapped sign or a factor of 2 in any
parameter fails. The same trace with a later wake after a PD rise, whose LINE is 150 mV off, must
give the same figures. A slew trace where LINE does not move, a wake trace with one PD fall, a trace without
por_n, a missing trace, a log without a figure and a figure that reads nan must all fail.

Testbench
---------

``tests/model/tb_sulva_model.sv`` wraps the model and its RTL sequencer, and ``tests/model/run.tcl``
compiles and runs it and prints one line, ``failures = N``. It exits 0 without failures, 1 with
failures, and 2 without that line when the bench cannot be compiled, run or read. ``make test`` runs
it. An optional argument names another sequencer source in place of ``rtl/sulva_seq.sv``.

Four monitors run all the time, each sampled every nanosecond off the clock edges, and each run of bad
samples counts once:

* any X or Z on en_bias, rel_bias, out_en, en_settle, rel_amp or READY, or LINE not a number, from 1 ns
  after time zero;
* the outputs out of nesting (READY without rel_amp, rel_amp without out_en, out_en without rel_bias,
  rel_bias without en_bias or en_settle, en_settle without en_bias), which needs no state code;
* READY high while LINE is more than 1 mV from final;
* a step shorter than the architecture's least count (bias 4 cycles, lines 4, leg 1, amp 16), taken
  between output edges.

================================ ===================================================================
Case                             Check
================================ ===================================================================
cold and warm wake               every output rises once, in order, then READY
PD in each step                  the step is recognised from the outputs, PD comes at a seeded offset
                                 into it, every output is low 1 ns later, and the next wake is full
bias lost during READY           bias_fault for 300 ns with TAP moved by 50 mV: READY low within 5
                                 cycles, and high again only on a valid line
TAP out of reach                 TAP at VDD + 0.2 V for 20 us: amp step reached, flag low, no READY
1 ms of power-down               full wake afterwards
PD high at time zero             supply up from the start, PD high: full wake, then another
power-up with PD low             the wake starts on the ramp, READY on a valid line
================================ ===================================================================

The typical fit runs every case. The fast_hot fit (44 nA of leakage) runs the power-up start again, so
that the 1 ms power-down moves the line by about 0.4 V. Both are the first fits of the model bench,
made before it fitted a wake of its own, and they are kept fixed in the testbench, which checks the
sequencer around the model rather than the fit. The seeds are fixed (7).

A sequencer with READY decoded one step early, at the start of the amp step, was checked by hand: in
a scratch copy of ``rtl/sulva_seq.sv`` the READY gate took amp_or_ready instead of low_bits_clear, and
``tclsh tests/model/run.tcl COPY`` printed failures = 102. Every wake failed the amp step's least
count and READY on a line up to 750 mV from final, and the unsettled wake raised READY.

Not modelled
------------

* The output range of the amplifier is the rails, so TAP outside it stops the line at a rail.
* Kicks, noise and mismatch are not modelled.
* The cold wake's held state is not fitted. The held term of the warm wake is applied at every
  release, so the model's cold wake is only a rough guide.
