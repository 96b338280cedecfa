# sulva_ota: stage-2 tail still short of saturation

The headroom bench (schematic) reads the stage-2 tail MT2 at -58, -44 and -78 mV of Vds - Vdsat at typical, slow_cold and fast_hot. Its Vds is Vsg(load1) - Vsg(M5), 90 mV at slow_cold, against a Vdsat of about 140 mV. The hold network redesign did not change it (it removed the tail switch that an earlier step had added).

Attempt 1. The stage-2 pair M5/M6 was doubled to w 160u l 1u, which lowers Vsg(M5) by about 30 mV in weak inversion (an operating point of the device alone gave 0.472 V against 0.442 V at 20 uA, slow_cold). The headroom bench read -20 mV at slow_cold and -41 mV at fast_hot, and the loop bench 54.5 degrees and 69.8 dB at ff, 1.08 V, 85 C, below both rows, because the larger gate on n1 slows the Cc1 inner loop. The change was not kept.

Attempt 2. MT2 was drawn at l 1u (w 40u, same W/L), whose Vdsat is a little lower. The margin moved to -37 and -72 mV and the tail carried 78% of its 40 units instead of 87% (startup bench), because its threshold no longer matches the l 2u reference. It was not kept either.

A longer pair gains almost nothing in this kit (6 mV at l 2u, 8 mV at l 4u, same operating point), so the remaining room is in Vsg(load1), which the stage-1 pair headroom at ff, 1.08 V does not allow today. The two have to be sized together.

The budget shows why. The load's Vsg only moves margin between the two rows: the pair's top segment has VDD - Vsg(load1) - (0.75 V - Vgs(M1T)) - Vdsat(M1T) and the tail has Vsg(load1) - Vsg(M5) - Vdsat(MT2). Their sum does not depend on the load, and the headroom bench gives it as +19, -14 and +46 mV at typical, slow_cold and fast_hot, but -164 mV at ff, 1.08 V, 85 C and -141 mV at ss, 1.08 V, 85 C. So at slow_cold no load sizing can meet both rows, and at the two crossings both are far out whatever is done with the load.

Attempt 3. The load, its replica and M10 were made denser together, so that n1 = g1 falls and the tail gets the Vsg: M3/M4 at w 1.3u (from 3u), MRT/MRB at w 1.74u (the load's density, from 4u) and M10T/M10B at w 70.2u (54 load halves, from 162u). To give the pair back the headroom it loses, its top segments went from l 0.25u to 0.16u, whose higher threshold raises Vgs(M1T) by 16 to 20 mV. Intermediate steps were run on the headroom bench as well (load 2u, 1.5u, 1.4u). With the final step the bench reads +13.2, +12.0 and +7.2 mV at typical, slow_cold and fast_hot (``signoff sim signoff/sulva.toml headroom --corner typical,slow_cold,fast_hot``), so the row is met at the three corners, but -127.5 mV at ff, 1.08 V, where both halves of the pair and now the stage-2 pair (-25 mV) leave saturation. The loop bench then reads 35.0 dB of gain at ff, 1.08 V, 85 C and 39.5 dB at ss, 85 C against 70 dB, and the doublet bench 0.973 fu for the Cc2 doublet at slow_cold, because the shorter top segment lowers f from 0.89 to 0.77 (schematic). The shorter top segment and the narrower load also cost matching area at an offset sigma already at 2.85 mV against 3 mV (offset bench not run). It was not kept.

The row stays unmet on the kept design, at -78 mV (fast_hot), with -58 mV at typical and -44 mV at slow_cold. Meeting it needs more supply room than 1.08 V leaves for this stack, for example a stage-2 pair that is not stacked on the stage-1 load level or a tail bias of lower Vdsat than the 1 uA unit gives (about 0.17 V at typical), which changes the bias distribution and is outside this block.
