# sulva_ota: drain ties did not conduct at slow_cold

The transmission gates that tie d1 to g1, d2 to g2 and nrep to n1 while the holds are open were first w 0.5u l 0.13u. At slow_cold the tied nodes sit at 0.5 to 0.8 V, where neither half of a short-channel gate conducts on 1.08 V, so during the 20 ns between out_en and rel_amp d2 stayed 150 mV from g2 and nrep 60 mV from n1 (hand-run wake deck, schematic). The warm wake there was 0.94 us with a 236 mV step on n2. The ties are now l 0.5u, where the threshold is lower, and w 1u (2u for nrep to n1).
