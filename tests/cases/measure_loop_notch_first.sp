measure test: a notch at 0.5 MHz takes the loop under 0 dB at 23.2 degrees of margin, and the loop falls again at 3 MHz with 94.7 degrees, so the first fall is the worst
* expect dc_gain_db 69.54 0.01
* expect ugf_mhz 0.4807 0.002
* expect unity_falls 2 0
* expect phase_margin_deg 23.21 0.5
* expect absent gain_margin_db

va a 0 dc 0 ac 1
ra a 0 1k

.control
ac dec 1000 1k 1g
let s = j(2 * pi * frequency)
let wn = 2 * pi * 0.5meg
let zeros = 1 + s / (50 * wn) + s * s / (wn * wn)
let poles = 1 + s / (2 * wn) + s * s / (wn * wn)
let loop_gain = 2 * pi * 3meg / s * zeros / poles
.endc
.include ../../benches/loop_measure.inc
.end
