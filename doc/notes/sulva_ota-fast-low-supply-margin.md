# sulva_ota: phase margin at ff, 1.08 V, 85 C just under the row

The loop bench (schematic) reads 59.6 degrees and 70.5 dB at ff, 1.08 V, 85 C with the redesigned hold network, against 60 degrees and 70 dB (the first cut read 48.1 degrees there in the plan's runs). The top segments of the stage-1 pair leave saturation at that crossing (headroom bench, margin_pair_mv), which lowers the gain of stage 1 and moves the compensation.

Attempt 1. The split of the pair was changed from 0.25u over 0.2u to 0.2u over 0.3u, so that the shorter top segment, with its higher threshold, raises Vgs and the drain room of the top segment, and the longer bottom segment lowers r_m as the plan asks. The bottom segment then sat in deep triode (12.6 mV across it at ff, 1.08 V), most of the compensation current crossed to the other side, fu rose to 6.3 MHz at typical and the phase margin fell to 36 degrees at typical and 20 degrees at the crossing (loop bench). The pair headroom at the crossing was -60 mV. The change was not kept. The split has to be chosen together with Rc1 and Rc2 from the cancellation rule, which this version does not yet do.

Attempt 2, kept. The bottom segments were made shorter instead (0.25u over 0.13u). Their higher threshold keeps them out of deep triode (80 to 90 mV across them), so f rose to 0.87 to 0.92 and the phase margin at the crossing to 69.1 degrees, with 77.0 dB of gain (loop bench, w 48u). With the pair widened to 64u for the offset (see the note on the offset of the short bottom segments), the crossing reads 68.5 degrees and 74.2 dB, and ss, 1.08 V, 85 C reads 77.2 dB. The top segments are still 86 mV short of saturation at the crossing (headroom bench), so the gain there is below the plan's 80 dB.
