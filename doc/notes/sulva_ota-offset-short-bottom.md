# sulva_ota: short bottom segments raised the offset over 3 mV

With the pair split changed from 0.25u over 0.2u to 0.25u over 0.13u at w 48u, the offset sigma from 30 mismatch samples at typical (offset bench, schematic) rose from 2.19 mV to 3.01 mV, over the 3 mV limit. The short bottom segment sets most of the pair's threshold and matches worse than its area suggests. Widening the pair to 64u gave 2.85 mV and to 96u 2.63 mV, and a bottom of 0.16u at 64u gave 2.68 mV but lowered f to 0.85 and the bound to 1.10. The 64u pair was kept: it meets the limit, and the 96u pair lost 3 dB of gain at ff, 1.08 V (71.4 dB). The offset is still above the 1.9 mV budget.
