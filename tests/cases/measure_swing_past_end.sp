measure test: the swing window ends after the run
* expect fail
vline line 0 pwl(0 0.75 4u 0.75)

.control
set num_threads=1
tran 1n 4u
let swing_from = 3u
let swing_to = 5u
.endc
.include ../../benches/swing_measure.inc
.end
