# sulva_seq: dont_touch cells in the OpenROAD flow

The flow marks the power-down latch, its delay chain and the clock stop pair dont_touch, so that
the resizer keeps them as drawn. The first runs of `tclsh flow/run.tcl` stopped twice.

With every u_aon_* cell marked at the floorplan step, the grid step stopped on PDN-0351 because the
core margin had been cut to 4 um, and its log warned (ODB-0383) that each marked cell "will be
skipped in global connections", so those cells would have had no supply pins at all. With the core
margin back at the platform's 17.5 um, global placement stopped on RSZ-3006: the timing-driven
placer could not buffer reset_release, because one of its loads (u_aon_en_bias) was marked.

**Fix.** Only the cells that must not change are marked (u_aon_request, u_aon_latch,
u_aon_hold_low, u_aon_delay_1 to 4, u_aon_clear, u_aon_clock_stop, u_aon_clock_run). The mark is
lifted before the grid step and set again after it, so global_connect reaches them, and global
placement is not timing-driven. The flow then ran through in about one minute with the figures
given in the sequencer design note, and the final netlist still holds each marked cell by name.
