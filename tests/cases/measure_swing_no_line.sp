measure test: the line trace is missing
* expect fail
vother other 0 pwl(0 0.75 4u 0.75)

.control
set num_threads=1
tran 1n 4u
let swing_from = 1u
let swing_to = 3u
.endc
.include ../../benches/swing_measure.inc
.end
