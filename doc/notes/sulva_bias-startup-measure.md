# sulva_bias: start-up read from the amplifier's supply current

The startup testbench printed start_us = 1.998 us at typical (schematic), 2 ns inside the specification's limit. The figure came from the cold wake, where the amplifier load's supply current i(vload) was taken as settled once it stayed within 5% of its value at 9.9 us. That value was not final.

**Cause.** A hand run of the same deck with the node voltages saved shows that the bias lines had settled long before. By 6.1 us, about 1 us after EN, VBN, VBP and the amplifier's cascode gate (cas) were within 1 mV of their final values. In this testbench the amplifier runs open loop (both inputs on 0.75 V, output legs open), so nothing holds n1 and n2. After REL they integrated slowly (n1 from 0.52 V at 5.8 us to 0.67 V at 9.9 us, n2 from 0.41 V to 0.35 V) and moved tail2, which took the stage-2 tail current with it. The supply current fell by 0.1 uA every 100 ns up to the end of the window. Measured against its value at 9.9 us, its 5% band was entered at 7.0 us, so the 1.998 us was set by how long the window was and not by the start-up. In the macro testbench the loop holds n1 and n2, and this drift does not occur.

**Fix.** The testbench now reads the cold wake from one copy of each amplifier tail as a probe of the line currents (MT1 with its cascode MT1C on VBN and VBNC, and MT2 on VBP), each against its own value at 9.9 us. The supply current stays in the testbench for the amp_units figure only. The beta-multiplier readings for the supply ramp and the PD release are unchanged. The probes do not include the amplifier's own cascode gating switch, which is covered by the wake in the macro testbench.

| Corner | start_us | start_pd_us | start_cold_us |
|---|---|---|---|
| typical | 0.602 | 0.196 | 0.602 |
| typical, 1.32 V | 0.480 | 0.189 | 0.480 |
| slow_cold | 1.078 | 0.230 | 1.078 |
| ss, 1.32 V, -20 C | 0.906 | 0.209 | 0.906 |
| fast_hot | 0.612 | 0.175 | 0.612 |

These come from `signoff sim signoff/sulva.toml startup --corner CORNER`, run once for each corner, with the schematic of sulva_ota and its estimated wire loads.
