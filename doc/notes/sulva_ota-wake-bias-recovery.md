# sulva_ota: stage currents took 1 us to return after rel_amp

In the first cut the warm wake at slow_cold took 2.0 us. A hand-run wake deck (the core alone, its control lines driven with the sequencer's edge times through 1 kOhm, schematic, ss, 1.08 V, -20 C) showed three nodes that recovered far more slowly than the loop. The cascode gate cas charged through a PMOS pass device whose Vsg was only the 0.45 V of VBNC, so it reached 0.40 V some 700 ns after rel_amp. Pulling the stage-2 tail gate to VDD and then joining it to VBP dumped the 2 pF gate of MT2 onto the held VBP line, which jumped by 80 mV and took 700 ns to come back. The replica node nrep, which carries the 1.1 pF gate of M6 on 1 uA, was kicked to 1.09 V by the returning tail and also needed about 700 ns.

The cascode gate is now passed by two NMOS devices in series (gate at VDD when on, mid node tied to VDD when off), the stage-2 tail gate stays on VBP and stage 2 is switched at the source of its mirror (MS78), and nrep is isolated from the replica and tied to n1 while the holds are open. The warm wake in the same deck fell to 0.44 us at slow_cold.
