SULVA offset bench: follower operating point, one mismatch sample a run
.include ../spice/sulva_core.spice
.include awake.inc

xcore vdd 0 tap line line en_bias rel_bias out_en rel_amp por_n bias_ok en_settle settled sulva_core

.control
set num_threads=1
op
let offset_mv = (v(line) - v(tap)) / 1m
echo "offset_mv = $&offset_mv"
wrdata offset.txt offset_mv
rusage time
.endc
.end
