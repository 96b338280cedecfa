measure test: the first of three -180 degree crossings is the worst (-5.9 dB, then -27.0 and -15.2 dB)
* expect dc_gain_db 60.00 0.01
* expect ugf_mhz 1.0155 0.002
* expect phase_margin_deg 92.54 0.05
* expect gain_margin_db 5.895 0.05

va a 0 dc 0 ac 1
ra a 0 1k

.control
ac dec 200 1k 1g
let s = j(2 * pi * frequency)
let w1 = 2 * pi * 8meg
let wz = 2 * pi * 15meg
let w3 = 2 * pi * 25meg
let pair1 = 1 + s / (6 * w1) + s * s / (w1 * w1)
let zeros = 1 + s / wz + s * s / (wz * wz)
let pair3 = 1 + s / (20 * w3) + s * s / (w3 * w3)
let loop_gain = 2 * pi * 1meg / s * zeros / (pair1 * pair3)
.endc
.include ../../benches/loop_measure.inc
.end
