measure test: the deck sets no swing window
* expect fail
vline line 0 pwl(0 0.75 4u 0.75)

.control
set num_threads=1
tran 1n 4u
.endc
.include ../../benches/swing_measure.inc
.end
