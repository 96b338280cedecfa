sulva_bias
==========

sulva_bias makes the three bias lines of the amplifier (VBN, VBNC, VBP), holds them in power-down,
tells the sequencer when the core current is up (BIAS_OK) and resets the sequencer at power-up
(POR_N). It is an xschem leaf on sg13_lv devices. The schematic is written by
``xschem/gen_sulva_bias.tcl`` from a device table, so sizes are changed in the script and the
schematic is regenerated.

Ports
-----

======= ========= ==================================================================
Port    Direction Function
======= ========= ==================================================================
VDD     supply    1.08 to 1.32 V
VSS     ground
EN      input     en_bias, high runs the core
ENB     input     complement of EN
REL     input     rel_bias, high joins the lines to the core
RELB    input     complement of REL (not used by this cut, kept for the fixed port list)
VBN     output    gate line of the NMOS unit (w=1u l=2u, source at VSS)
VBNC    output    gate line of the NMOS cascode unit (w=2u l=0.5u)
VBP     output    gate line of the PMOS unit (w=2u l=2u, source at VDD)
BIAS_OK output    logic, high once the core current is above about half its final value
POR_N   output    logic, low during power-up
======= ========= ==================================================================

Core
----

The core is a beta multiplier. mn_core1 (w=4u l=2u) is the diode on net ``ncore`` and
mn_core2 (w=16u l=2u ng=4, so K = 4) carries r_core (rppd, w=0.5u l=118u, about 61 kOhm) in its
source. The PMOS mirror mp_core1 and mp_core2 is made of PMOS units, so its gate net ``pcore``
sits at the VBP level. The resistor was set for 1 uA at typical. Every current in the block and
in the amplifier is a copy of this unit, so it follows the corners (0.67 uA at slow_cold,
1.44 uA at fast_hot).

We never connect a line to the core itself. Each line has its own reference leg of two units fed
from ``pcore``, so a discharged line that joins at rel_bias only pulls on that leg and the core
keeps running:

* VBN: mp_vbn into a low-voltage cascode stack, mn_vbn_casc (gate on ``vbnc_core``) over mn_vbn,
  whose gate is tied to the top of the stack. mn_vbn is two NMOS units in parallel (w=2u l=2u
  ng=2), so its drain sits where an amplifier mirror device sits.
* VBNC: mp_vbnc into mn_vbnc, a diode-connected copy of two cascode units, over r_vbnc (rppd,
  w=0.5u l=125u, about 64 kOhm). The resistor drop is the drain voltage that the cascode leaves
  to the mirror device. Because the core current goes as 1/R, the drop scales with the core
  resistor ratio and rises with temperature, which is why it reads 0.11 V cold and 0.20 V hot.
* VBP: mp_vbp, two PMOS units as a diode, fed by a cascoded copy of the VBN leg.

Two units per leg keep the cold-wake line charge under 1 us at slow_cold. The block draws
about 10 uA at typical (two core branches, three legs of two units, one sense unit), counted
from the schematic and not measured.

Start-up and BIAS_OK
--------------------

The sense leg compares a PMOS copy of the core current (mp_sense) with mn_sense, which has twice
the width of mn_core1 and a copy of r_core in its source. At low current the double-width device
wins and ``sense`` stays low. In weak inversion the two cross at exactly half the final current,
and at the final current mn_sense only takes about 0.7 of a unit, so ``sense`` sits close to VDD
and the inverters after it draw no static current. BIAS_OK is the second inverter.

The start-up leg is two small PMOS in series from VDD into ``ncore``. mp_start1 is on while EN
is high and mp_start2 while BIAS_OK is low. It pushes the NMOS side of the core up until
BIAS_OK rises and then carries no current. It is not a one-shot, so it stays armed for as long
as the block is enabled. If the core current ever falls below half, for example when the lines
join at a cold wake, BIAS_OK falls and the leg restarts the core.

Note that an earlier version pulled ``pcore`` down instead. BIAS_OK then rose 6 ns after EN with
the core at 8% of its current, because the kick lifted the PMOS copy and not the core.

Power-down
----------

With EN low, mp_off pulls ``pcore`` to VDD and mn_off pulls ``ncore`` to VSS, which stops the core,
all legs and the sense leg. mn_sense_off holds ``sense`` low, so BIAS_OK is low. The start-up
leg is off through mp_start1. The long wide core and leg devices are off with Vgs = 0 and have a
low threshold, so short series devices stack them: mn_core_on in the mn_core2 drain and mn_vbp_on
in the VBP leg. The rest of the leakage goes through short devices.

Line holds
----------

With REL low each line is cut from its leg and held on a cap_cmim of 28 um by 28 um
(1.18 pF). The NMOS and PMOS gates that load the line add to this.

==== ================================ ========================= ===============================
Line Switch                           Off state                 Reason
==== ================================ ========================= ===============================
VBN  mn_hold_vbn1 (0.5u/0.13u), then  inner node tied to VDD by The line sits at 0.29 to 0.38 V,
     mn_hold_vbn2 (1u/0.5u)           mp_hold_vbn_tie, so the   too low for a PMOS to conduct.
                                      line device has Vgs below
                                      -0.29 V
VBNC mn_hold_vbnc1 (0.5u/0.13u), then as VBN, mp_hold_vbnc_tie  The line sits at 0.39 to 0.45 V
     mn_hold_vbnc2 (1u/1u)
VBP  mn_hold_vbp (1u/1u)              Vgs = -VBP, since the leg The long NMOS has a low
                                      side goes to VDD          threshold and still turns on
                                                                with 0.5 V of gate drive cold
==== ================================ ========================= ===============================

The device next to the leg sees Vgs = 0 with the tie at VDD on its drain. It is short-channel for
that reason, and it leaks into the leg and not into the line. Estimated wire loads (labelled
c_wire_*) are 5 fF on each line and 2 fF on each leg node.

Power-on reset
--------------

mp_por_diode (w=2u l=0.5u) charges ``por_sense`` from VDD against a long pull-down
(mn_por_load1 and mn_por_load2) and c_por (0.15 pF). When ``por_sense`` passes the threshold of a
skewed inverter, ``por_b`` falls and mp_por_keep latches ``por_sense`` at VDD. POR_N rises and
turns off the header mp_por_head, so the diode and the pull-down carry no current once released.
c_por_b ties ``por_b`` to VDD so that the latch starts in the reset state on a fast ramp. POR_N
does not depend on EN.

Results
-------

The figures come from the startup testbench on the schematic netlist from xschem, one run a
corner (typical, slow_cold, fast_hot as defined in the sign-off configuration), run with
``signoff sim signoff/sulva.toml startup``. The bias lines are loaded by sulva_ota itself, with
its tails released together with the lines and its output legs open. The load leg rows are the
stage-1 tail (6 units) and the stage-2 tail (40 units) of the amplifier, in units of the core
current.

======================================= ======= ========= ========
Figure                                  typical slow_cold fast_hot
======================================= ======= ========= ========
unit current (uA)                       0.989   0.670     1.443
VBN (V)                                 0.336   0.383     0.294
VBNC (V)                                0.414   0.448     0.388
VBP (V)                                 0.715   0.563     0.872
mirror drain under VBNC (V)             0.126   0.089     0.173
stage-1 tail, units per unit            1.006   0.995     1.013
stage-2 tail, units per unit            0.886   0.875     0.888
start_us, worst case                    1.581   1.728     1.387
cold wake, EN to line currents (us)     1.581   1.728     1.387
bias_ok_us                              0.074   0.095     0.062
por_release_us, 2 us ramp               1.388   1.926     1.000
power-down supply current (uA)          0.0001  0.00004   0.0097
VBN drift in 20 us held (mV)            -0.19   -0.07     -0.91
VBNC drift in 20 us held (mV)           0.01    -0.01     0.31
VBP drift in 20 us held (mV)            -0.01   -0.02     -0.12
======================================= ======= ========= ========

The power-down current is the average of I(VDD) over 28 to 30 us of a transient, with the lines
held. The drift is the line voltage at 30 us less its value 50 ns after REL fell. The cold wake
sets start_us at every corner. With the amplifier as the load it takes 1.4 to 1.7 us, against
0.4 to 1.0 us with the smaller stand-in loads of the first testbench, because the 40 units of
the stage-2 tail put about 160 um2 of gate on VBP. The mirror drain under VBNC sits 11 mV below
the 0.1 V of the bias contract at slow_cold. The stage-2 tail carries 0.88 units a unit, because
it is short of saturation (see the headroom bench).

An earlier run with stand-in loads (15 cascoded NMOS units on VBN and VBNC, 20 PMOS units on
VBP) gave 0.65, 1.02 and 0.42 us for the cold wake and a POR_N release at 0.83, 1.04 and 0.66 V
of supply on the 2 us ramp.

Open points
-----------

* The POR_N threshold spreads too widely. On the 2 us ramp it releases at 0.66 V at fast_hot and
  at 1.04 V at slow_cold, which leaves only 40 mV to the lowest supply. A separate probe deck
  with a 200 us ramp (not part of the project) released at 0.72 V typical, 0.95 V slow_cold and
  0.50 V fast_hot. The threshold follows one PMOS threshold and one inverter threshold, so it
  needs a detector with less corner spread.
* BIAS_OK rises during the start-up kick, when the core current is above its final value, and
  not at a measured half-current point. The half-current crossing has not been checked by a
  slow sweep.
* A core collapse at rel_bias has not been forced in a testbench, so the restart path of the
  start-up leg is untested. In the cold-wake case of the startup testbench, run once more with
  two extra measures at typical and slow_cold, the core current stayed within 0.8% of its final
  value after REL rose and BIAS_OK stayed high, because the lines join the legs and not the core.
* The cold wake takes up to 1.73 us of the 2 us start-up limit at slow_cold. The VBP leg charges
  the stage-2 tail gates with two units, so a stronger leg for the line charge is the next step.
* At ss, 1.32 V, -20 C the startup testbench gives start_us = 2.228 us. A hand run of its cold wake
  shows VBN, VBNC and VBP final 0.8 us after REL. The figure is set by the cascode gate ``cas`` of
  sulva_ota, which its PMOS pass switch MGN fills from VBNC with a Vsg of only about 0.46 V and which
  settles 2.3 us after REL. A PMOS pass pair on VBP settled that line 0.5 us sooner but did not move
  start_us and lengthened the warm wake of the macro testbench, so it was not kept (design note
  "start-up over 2 us at ss, 1.32 V, -20 C").
* VBN also feeds the tails of sulva_settle (two units each) and its second-stage loads (half a unit
  each), all gated at VSS by the detector's own enable.
* Mismatch and a supply-rejection run have not been done.
