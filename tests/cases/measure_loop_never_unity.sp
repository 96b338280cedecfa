measure test: the sweep stops before the loop gain falls to 0 dB, so the measure must fail
* expect fail

va a 0 dc 0 ac 1
ra a 0 1k

.control
ac dec 200 1k 100k
let s = j(2 * pi * frequency)
let loop_gain = 1000 / (1 + s / (2 * pi * 1k))
.endc
.include ../../benches/loop_measure.inc
.end
