measure test: warm wake whose n1 is left 3 mV below its operating value after out_en
* expect n1_outen_mv -3 0.05
* expect n1_outen_abs_mv 3 0.05
vpd pd 0 pwl(0 1.2 0.2u 1.2 0.201u 0 2u 0 2.001u 1.2 5u 1.2 5.001u 0)
vout out_en 0 pwl(0 0 0.5u 0 0.501u 1.2 2u 1.2 2.001u 0 5.2u 0 5.201u 1.2)
vrel rel_amp 0 pwl(0 0 0.5u 0 0.501u 1.2 2u 1.2 2.001u 0 5.22u 0 5.221u 1.2)
vn1 n1 0 pwl(0 0.6 2.05u 0.6 2.1u 0.64 3.1u 0.64 4.9u 0.642 5.2u 0.642 5.205u 0.597 5.221u 0.597 5.25u 0.592 5.3u 0.597 5.5u 0.6)
vn2 n2 0 pwl(0 0.7 2.05u 0.7 2.1u 0.68 3.1u 0.68 4.9u 0.677 5.2u 0.677 5.205u 0.701 5.221u 0.701 5.25u 0.712 5.3u 0.705 5.5u 0.7)

.control
set num_threads=1
tran 1n 6u
let held_n1 = v(n1)
let held_n2 = v(n2)
.endc
.include ../../benches/event_measure.inc
.end
