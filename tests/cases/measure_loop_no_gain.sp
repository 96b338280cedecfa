measure test: the deck defines no loop gain, so the measure must fail
* expect fail

va a 0 dc 0 ac 1
ra a 0 1k

.control
ac dec 200 1k 1g
.endc
.include ../../benches/loop_measure.inc
.end
