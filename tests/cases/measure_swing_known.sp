measure test: LINE swings 10 mV peak to peak inside the window, peak first, and more outside it
* expect line_swing_mv 10 0.05
vline line 0 pwl(0 0.75 0.5u 0.8 0.9u 0.75 1.5u 0.755 2u 0.745 2.5u 0.75 3.2u 0.75 3.5u 0.7 4u 0.75)

.control
set num_threads=1
tran 1n 4u
let swing_from = 1u
let swing_to = 3u
.endc
.include ../../benches/swing_measure.inc
.end
