# sulva_ota: gate current of M11 discharged the held n2

With M11 enlarged to w 7u l 2u, so that n2 would sit at the stage-2 mirror level, n2 fell by 217 mV in 20 us of power-down at fast_hot (hand-run wake deck, schematic). An operating point of the device alone at ff, 85 C gave 4.9 nA of gate current at 0.84 V, about 0.3 nA per um2. Because the gate is most of the node's capacitance, the drift rate depends on the oxide voltage only, not on the device size, and the first cut's small M11 also lost 49 mV in 20 us there.

M11 is back at w 2u l 0.3u. A PMOS gate capacitor MCN2 (w 4u l 2u) from n2 to VDD is inverted in power-down, and its gate current flows into n2, against that of M11. The n2 drift at fast_hot is now +3 mV in 20 us, and at the other corners both currents are smaller.
