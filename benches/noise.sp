SULVA noise bench: line noise of the follower, tap resistor noiseless
.include ../spice/sulva_core.spice
.include awake.inc
.options sparse

xcore vdd 0 tap line line en_bias rel_bias out_en rel_amp por_n bias_ok en_settle settled sulva_core

.control
set num_threads=1
alter vtap acmag=1
noise v(line) vtap dec 10 100k 1meg
setplot noise1
let line_noise_nv = onoise_spectrum[0] / 1n
echo "line_noise_nv = $&line_noise_nv"
rusage time
.endc
.end
