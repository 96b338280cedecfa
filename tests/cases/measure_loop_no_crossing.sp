measure test: a single-pole loop never reaches -180 degrees, so no gain margin can be read and the measure must fail
* expect fail

va a 0 dc 0 ac 1
ra a 0 1k

.control
ac dec 200 1k 1g
let s = j(2 * pi * frequency)
let loop_gain = 1000 / (1 + s / (2 * pi * 1k))
.endc
.include ../../benches/loop_measure.inc
.end
