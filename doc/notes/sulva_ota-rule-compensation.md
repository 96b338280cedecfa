# sulva_ota: compensation from the cancellation rule cost phase margin and wake excursion

With the pair split at 0.25u over 0.13u, the Rc values were set from the cancellation rule in the design note, with the branch quantities from the doublet bench at typical (r_m + R_sw 8.9 kOhm, f 0.89, gm1 85 uS) and gm3 = 0.7 mS, gm10/gm2 = 5.7 and C_L = 102 pF taken from the first cut. For a doublet at 1.1 fu the Cc2 branch needs R2 = f/(1.1 gm1) = 9.5 kOhm. For fu = 4.6 MHz at typical, Cc2 = gm1/(2 pi f fu) = 3.3 pF. Then Cc1 = R2 gm3 Cc2^2/C_X = 0.59 pF with C_X = 124 pF, R1 = C_L/(gm3 Cc2) = 44 kOhm, Rc1 = R1 - 10.7 kOhm = 33 kOhm (rppd 0.5u x 64u) and Rc2 = R2 - r_m - R_sw = 0.6 kOhm (rppd 2u x 3u).

Loop bench, schematic: fu 4.60, 3.57 and 5.95 MHz, phase margin 72.4, 77.4 and 63.1 degrees at typical, slow_cold and fast_hot, 60.2 degrees and 77.0 dB at ff, 1.08 V, 85 C. Doublet bench: Cc2 doublet at 1.10, 1.03 and 1.17 fu, Cc1 doublet at 1.35, 1.40 and 1.30 fu. The kick in a hand-run deck settled in 132 ns at slow_cold and 83 ns at fast_hot, and the warm wake in the hand-run wake deck in 0.37 and 0.35 us, but its excursion rose from 7.4 to 11.0 mV at both corners. With Cc1 at half its former value, n2 carries half the capacitance once Cc1 rejoins fbl, so the steps at rel_amp (the d2 share and the hold switch charge) move n2 twice as far (92 to 100 mV).

Two changes on top did not help: M7 and M8 at w 0.3u l 0.3u (g2 at the n2 level) gave 10.1 mV and cost the crossing its margin (59.5 degrees), and the MH2 middle node tied to LINE instead of VSS gave 9.4 and 11.3 mV.

The first cut's Cc1, Rc1, Cc2 and Rc2 were kept for this version, which reads 68.5 degrees at ff, 1.08 V with the final pair (w 64u), and fu stays at 3.1 MHz at typical. Meeting fu and the rule together needs n2 to keep its capacitance at rel_amp, for example with Cc1 kept and a larger gm3, so that the rule gives the same doublets with a larger Cc1.

The rule is now applied the other way round (design note, section on applying the rule). Cc2 stays at 4.6 pF and fu with it, the Cc2 doublet is placed at 1.1 fu, and the rule then asks for Cc1 = 1.12 pF, Rc1 = 20.3 kOhm and Rc2 = 0.6 kOhm, close to the first cut's Cc1. The loop bench reads 70.1 degrees and 74.3 dB at ff, 1.08 V, 85 C, and the doublet bench 1.02 to 1.16 fu for the Cc2 doublet and 1.36 to 1.42 fu for the Cc1 one (schematic). fu stays at 3.25 MHz at typical.
