# sulva_ota: stage-2 tail still short of saturation

The headroom bench (schematic) reads the stage-2 tail MT2 at -58, -44 and -78 mV of Vds - Vdsat at typical, slow_cold and fast_hot. Its Vds is Vsg(load1) - Vsg(M5), 90 mV at slow_cold, against a Vdsat of about 140 mV. The hold network redesign did not change it (it removed the tail switch that an earlier step had added).

Attempt 1. The stage-2 pair M5/M6 was doubled to w 160u l 1u, which lowers Vsg(M5) by about 30 mV in weak inversion (an operating point of the device alone gave 0.472 V against 0.442 V at 20 uA, slow_cold). The headroom bench read -20 mV at slow_cold and -41 mV at fast_hot, and the loop bench 54.5 degrees and 69.8 dB at ff, 1.08 V, 85 C, below both rows, because the larger gate on n1 slows the Cc1 inner loop. The change was not kept.

Attempt 2. MT2 was drawn at l 1u (w 40u, same W/L), whose Vdsat is a little lower. The margin moved to -37 and -72 mV and the tail carried 78% of its 40 units instead of 87% (startup bench), because its threshold no longer matches the l 2u reference. It was not kept either.

A longer pair gains almost nothing in this kit (6 mV at l 2u, 8 mV at l 4u, same operating point), so the remaining room is in Vsg(load1), which the stage-1 pair headroom at ff, 1.08 V does not allow today. The two have to be sized together.
