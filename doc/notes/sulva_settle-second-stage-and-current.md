# sulva_settle: slow answer and too much current at fast_hot

Two faults came out of the settle testbench at fast_hot (schematic).

With 3 units of VBN in each tail and 1 unit in each second stage, the detector drew 10.8 uA while on,
above its 10 uA budget, because the unit current is about 1.5 uA at fast_hot. The tails are now 2 units
(w=2u l=2u ng=2) and the second-stage loads half a unit (w=1u l=4u). The on current fell to 7.6 uA at
fast_hot and 3.7 uA at slow_cold.

In the same run the second-stage PMOS was w=1u l=6u, sized to trip exactly where the mirror balances.
Its 6 um2 of gate on the first-stage output, with the Miller effect, slowed the answer to a 5 mV
overdrive to 76 ns at fast_hot. At w=1.5u l=1u it is 40 to 49 ns at the three corners, and the two
thresholds sit within 1 mV of symmetric about TAP at typical.
