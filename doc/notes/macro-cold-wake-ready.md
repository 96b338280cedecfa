# Macro: READY before the line is valid on the cold wake at slow_cold

At slow_cold the first wake after power-up raises READY 1.44 us before LINE enters final +- 1 mV (ready_margin_ns = -1439; macro bench in `make corners` on the first cut, schematic). On that wake every bias line and held node starts at 0 V: n1 is 376 mV and n2 583 mV away from their operating values when rel_amp closes, the amplifier slews LINE up from 6 mV, overshoots to 1.02 V and has not come back inside 1 mV when the fixed count of 75 cycles raises READY. In the same run the cold wake is valid 53 ns before READY at typical and 737 ns before at fast_hot, so the margin at typical is thin too.

**Cause.** The count after rel_amp is sized for a small-signal wake from held nodes. From discharged nodes the wake is a large-signal event: stage 2 and stage 3 sit at a rail while the line slews, and the recovery from the overshoot is slowest at slow_cold.

**Not fixed yet.** The warm wake after 20 us of power-down is not affected (1.997 us at slow_cold in the same run). Two ways are open: a bias_ok that also senses the charged lines, so that the amplifier starts with its real currents, and a faster large-signal recovery of stages 2 and 3. A longer fixed count was not taken, because it would delay READY on every wake. The row ready_margin stays on the pending list.

**Fixed since.** READY now comes from the settle detector (sulva_settle) after at least AMP_MIN cycles in the amp step, with the flag high for the last 32 cycles. The cold wake at slow_cold then reads ready_margin_ns = 1255 (`signoff sim signoff/sulva.toml macro --corner slow_cold --schematic`, schematic), and all ten mismatch samples of `make mc` at slow_cold read 1132 to 1331 ns (runs/mc.log).
