measure test: out_en never rises on the warm wake, so the events are out of order and the measure must fail
* expect fail
vpd pd 0 pwl(0 1.2 0.2u 1.2 0.201u 0 2u 0 2.001u 1.2 5u 1.2 5.001u 0)
vout out_en 0 pwl(0 0 0.5u 0 0.501u 1.2 2u 1.2 2.001u 0)
vrel rel_amp 0 pwl(0 0 0.5u 0 0.501u 1.2 2u 1.2 2.001u 0 5.22u 0 5.221u 1.2)
vn1 n1 0 0.6
vn2 n2 0 0.7

.control
set num_threads=1
tran 1n 6u
let held_n1 = v(n1)
let held_n2 = v(n2)
.endc
.include ../../benches/event_measure.inc
.end
