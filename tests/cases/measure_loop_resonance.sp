measure test: a good phase margin at 1 MHz, but a pole pair with Q 20 at 10 MHz lifts the loop to +6 dB at -180 degrees and falls through 0 dB again at -237 degrees
* expect dc_gain_db 56.99 0.01
* expect ugf_mhz 1.0103 0.002
* expect unity_falls 2 0
* expect phase_margin_deg -57.27 0.5
* expect gain_margin_db -6.020 0.05

va a 0 dc 0 ac 1
ra a 0 1k

.control
ac dec 200 1k 1g
let s = j(2 * pi * frequency)
let w0 = 2 * pi * 10meg
let pole = 1 + s / (2 * pi * 1k)
let pair = 1 + s / (20 * w0) + s * s / (w0 * w0)
let loop_gain = 1000 / (pole * pair)
.endc
.include ../../benches/loop_measure.inc
.end
