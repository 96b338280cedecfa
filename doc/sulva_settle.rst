sulva_settle
============

sulva_settle tells the sequencer when LINE has come within about 20 mV of TAP after a wake. It
holds two continuous-time comparators, each a weak-inversion NMOS pair with a PMOS mirror load and a
PMOS common-source second stage, and a NOR that combines them into SETTLED. Both pairs have one side
twice as wide as the other, which gives each comparator a built-in offset of n UT ln 2. In the upper
comparator the TAP side is the wide one, so it trips about 20 mV above TAP (26 mV at typical), and in
the lower comparator the LINE side is, so it trips about 20 mV below TAP. SETTLED is high between the
two. The schematic is written by ``xschem/gen_sulva_settle.tcl`` from a device table that
also carries the reason for each size.

Ports
-----

======= ========= ================================================================
Port    Direction Function
======= ========= ================================================================
VDD     supply    1.08 to 1.32 V
VSS     ground
LINE    input     gate only, the ADC reference line
TAP     input     gate only, the reference tap (20 kOhm source)
EN      input     high runs the detector (settle_en from the core's buffer)
ENB     input     complement of EN
VBN     input     NMOS unit gate line from sulva_bias
SETTLED output    logic, high while LINE is inside the window
======= ========= ================================================================

Design
------

Both inputs see gates only, because TAP is a 20 kOhm source that also feeds the amplifier. The TAP
device of each pair sits on the diode side of the mirror, which moves by a few mV when the comparator
trips, so the comparator's own flip puts little charge back on TAP. The LINE device drives the output
side, whose swing lands on the 100 pF of LINE.

Each tail is two VBN units (w=2u l=2u ng=2) with a short enable switch at VSS, and each second stage
has half a unit as its load. The detector therefore draws about 5 units while on, 3.4 uA at
slow_cold and 7.2 uA at fast_hot. The second-stage load is small (w=0.3u l=1.2u) because its drain
swings from rail to rail: a w=1u l=4u load moved VBN by about 1 mV each time a comparator flipped
during the ringing warm wake of the macro testbench, and VBN also biases the amplifier. The pair is w=8u and w=16u at l=2u, which gives an offset sigma of
1.2 mV from the kit's mismatch parameters (3.9 mV um for the NMOS threshold), and the mirror adds
about 0.6 mV. These are hand estimates; no mismatch run of the settle testbench has been made.

The window follows n UT, so it widens with temperature (about +-21 mV at slow_cold, +-26 mV at
typical and +-33 mV at fast_hot). Its lower edge must stay outside the settled line at 5 sigma of the
amplifier offset (2.2 mV) and the comparator offset together, about 15 mV. A 7:4 pair gave -15.6 mV
at slow_cold, which is why the ratio is 2:1.

In power-down EN is low. The tails and second-stage loads are cut at VSS, MUP and MLP pull the first
stage outputs to VDD, and MUC and MLC pull the second stage outputs to VSS, so SETTLED is low and no
node floats. Turning a tail off moves the pair's common source by a few tenths of a volt and puts
charge on TAP (a few mV on its 0.6 pF). The core therefore drives EN through two kit delay cells, so
the detector turns off only after the output legs are open, and the sequencer turns it on in the lines
step, while the legs are still open.

Results
-------

The settle testbench (``benches/settle.sp``) powers sulva_bias for VBN, loads SETTLED with a kit flop
and feeds TAP through 20 kOhm. The first run turns the detector on at 3 us and off at 6 us with LINE
held on 100 pF behind 1 MOhm. The second ramps LINE from TAP - 40 mV to TAP + 40 mV and back at
10 mV/us. Each threshold is the mean of the two ramp directions, which also takes out the delay. The
third run steps LINE from the window centre to 5 mV beyond each threshold and from there to 5 mV inside
it, with 1 ns edges, and the delay is the worst of the four. Every figure below is from the schematic,
one run a corner with ``signoff sim signoff/sulva.toml settle``.

===================================== ========= ======= ========
Figure                                slow_cold typical fast_hot
===================================== ========= ======= ========
upper threshold, LINE - TAP (mV)      +20.6     +26.0   +33.1
lower threshold, LINE - TAP (mV)      -21.8     -26.0   -31.9
hysteresis, worst side (mV)           1.7       1.4     1.2
SETTLED edges on the two ramps        4         4       4
delay at 5 mV overdrive, worst (ns)   54.7      51.2    49.7
supply current on (uA)                3.35      5.00    7.23
supply current off (nA)               1.9       2.3     6.8
SETTLED high after EN (ns)            19.8      14.4    10.8
TAP step at EN rising (mV)            5.4       7.2     8.9
TAP step at EN falling (mV)           3.6       5.0     7.1
LINE step at EN rising (mV)           -0.10     -0.12   -0.14
LINE step at EN falling (mV)          +0.10     +0.12   +0.14
===================================== ========= ======= ========

The supply currents are averages of I(VDD) of the detector alone from transients (on: 5 to 6 us;
off: the larger of 2.5 to 3 us and 6.5 to 7 us). The operating point of the testbench does not
converge and ngspice starts each run from its transient fallback, so every run allows 2 us before
the first measure. The TAP steps are the largest deviation of TAP within 1 us of each enable edge,
and they decay with the 20 kOhm source in about 100 ns. The LINE steps are the charge that stays on
100 pF.

Open points
-----------

* No mismatch run of the thresholds has been made, so the 2 mV sigma is an estimate.
* The detector leaks 6.8 nA at fast_hot in power-down, mostly through its short enable switches and
  the PMOS devices of the second stage, which are off with Vgs = 0.
* When LINE rings through the window, each flip of a comparator moves the common source of its pair
  and puts a little charge on TAP through the gate of the TAP device. With the first-cut amplifier the
  warm wake at slow_cold rings by +-46 mV, and the detector lengthened it from 1.995 to 2.007 us in the
  macro testbench. A small-signal warm wake stays inside the window and does not flip the
  comparators.
