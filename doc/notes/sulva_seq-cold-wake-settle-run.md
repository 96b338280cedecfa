# sulva_seq: READY 63 ns early on the cold wake at slow_cold with a 16-cycle settle run

With READY after at least 118 cycles of amp and the settle flag high for the last 16 edges, the macro
testbench at slow_cold (schematic, RTL in d_cosim) gave ready_margin_cold_ns = -63. A hand run of the
same deck that printed LINE, SETTLED and READY showed why. After its slew from the discharged holds,
LINE rings at about 6.7 MHz and decays slowly: it was +-20 mV at 5.80 us, +-9 mV at 5.95 us and
+-1.4 mV at 6.10 us. The flag came up for good at about 5.77 us, READY followed at 6.131 us, and LINE
entered final +- 1 mV at 6.194 us. From the edge of the window to 1 mV took about 450 ns, more than the
320 ns of 16 cycles. The warm wake (margin 596 ns) and the typical corner (908 ns) were not short.

**Fix.** The run length is the parameter SETTLE_RUN, now 32 edges (640 ns). The same testbench then
gave ready_margin_cold_ns = 276 and ready_margin_warm_ns = 502 at slow_cold, and 324 and 398 at ss,
1.32 V, -20 C. The margin rests on the decay of the cold-wake ringing of the first-cut amplifier, so it
must be measured again when the amplifier changes.

## 48 edges on the extracted core

Once the models configuration simulated sulva_ota from its extracted netlist, the cold wake at
slow_cold rang longer inside the detector window, at about 8 MHz, because the drawn core's Cc1 inner
loop has less gain margin than the schematic's (note on the extracted macro). The nominal run still
had a margin of 186 ns, but ``make mc`` (10 fixed-seed samples at slow_cold) gave
ready_margin_cold_ns of -170 ns in sample 5 and -33 ns in sample 10, with +1 ns in sample 9. A run
of the first 8 us of sample 5's deck by hand showed LINE ringing at +-25 mV around 5.2 us with the
flag high, READY at 5.39 us and LINE within 1 mV only at 5.56 us.

| Attempt on sample 5 (hand run, cold wake) | READY less LINE within 1 mV |
|---|---|
| as built, 32 edges | -170 ns |
| MH2 and MH2D 12 um, MH2X 6 um | -34 ns |
| MH2 and MH2D 24 um, MH2X 12 um | -284 ns |
| Rc1 at 1 um | -39 ns |
| Cc1 46 x 18 um | +102 ns, but the Cc2 doublet falls to 0.93 fu at slow_cold |

The amplifier changes either did not remove the ring or broke the doublet row, so the run length
went up instead. **Fix.** SETTLE_RUN is now 48 edges (960 ns). ``make mc`` then gave a least
ready_margin_cold_ns of 150 ns (sample 5) over the ten samples, and 506 ns nominal (cold) and 841 ns
(warm) at slow_cold. READY now comes about 1.06 us after the release when both flags are high from
the start. The margin still rests on how fast the cold-wake ring decays, so it must be measured again
whenever the amplifier or its layout changes.
