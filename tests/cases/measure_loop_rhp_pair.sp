measure test: a right-half-plane pole pair with Q 20 at 10 MHz lifts the loop over 0 dB with its phase turned upwards, so the second fall reads -122.7 degrees and no -180 degree crossing exists
* expect dc_gain_db 56.99 0.01
* expect ugf_mhz 1.0103 0.002
* expect unity_falls 2 0
* expect phase_margin_deg -122.71 0.5
* expect absent gain_margin_db

va a 0 dc 0 ac 1
ra a 0 1k

.control
ac dec 200 1k 1g
let s = j(2 * pi * frequency)
let w0 = 2 * pi * 10meg
let pole = 1 + s / (2 * pi * 1k)
let pair = 1 - s / (20 * w0) + s * s / (w0 * w0)
let loop_gain = 1000 / (pole * pair)
.endc
.include ../../benches/loop_measure.inc
.end
