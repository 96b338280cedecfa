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
