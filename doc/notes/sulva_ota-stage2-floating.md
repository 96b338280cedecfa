# sulva_ota: stage 2 floated away in power-down

With the stage-2 tail cut at the drain of MT2, the pair kept discharging its common source into the mirror diodes, so tail2 fell to 0.14 V and the isolated nrep was pulled through the gate of M6 to -0.24 V, where its junctions conduct (hand-run wake deck, fast_hot and slow_cold, schematic). Cutting stage 2 at both ends left a floating cluster that the leakage of the 16u top switch charged up by 100 mV at fast_hot, and the bottom switch opened before the top one, because the top switch's gate was driven by a weak NOR output.

Stage 2 is now cut at the mirror source only (MS78), so tail2, g2 and d2 go to VDD in power-down, a level that does not drift. The pair's gate charge then changes by the same amount on both of its gates, and nrep is tied to n1 while the holds are open, so stage 2 comes back balanced when out_en restarts the currents.
