measure test: LINE swings 4 mV peak to peak inside the window, trough first
* expect line_swing_mv 4 0.05
vline line 0 pwl(0 0.75 1.5u 0.748 2u 0.752 2.5u 0.75 4u 0.75)

.control
set num_threads=1
tran 1n 4u
let swing_from = 1u
let swing_to = 3u
.endc
.include ../../benches/swing_measure.inc
.end
