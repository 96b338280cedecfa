measure test: loop gain of 4 with three equal poles at 1 MHz
* expect dc_gain_db 12.041 0.01
* expect ugf_mhz 1.2328 0.002
* expect phase_margin_deg 27.14 0.05
* expect gain_margin_db 6.021 0.02

va a 0 dc 0 ac 1
ra a 0 1k

.control
ac dec 200 1k 1g
let s = j(2 * pi * frequency)
let pole = 1 + s / (2 * pi * 1meg)
let loop_gain = 4 / (pole * pole * pole)
.endc
.include ../../benches/loop_measure.inc
.end
