measure test: a single-pole loop never reaches -180 degrees, so the gain margin is left out and the other figures are still printed
* expect dc_gain_db 56.99 0.01
* expect ugf_mhz 1.000 0.002
* expect phase_margin_deg 90.06 0.05
* expect absent gain_margin_db

va a 0 dc 0 ac 1
ra a 0 1k

.control
ac dec 200 1k 1g
let s = j(2 * pi * frequency)
let loop_gain = 1000 / (1 + s / (2 * pi * 1k))
.endc
.include ../../benches/loop_measure.inc
.end
