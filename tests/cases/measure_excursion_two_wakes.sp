measure test: a cold wake from 0 V with a 6 mV overshoot, then a warm wake from 0.748 V with a 2 mV overshoot
* expect wakes 2 0
* expect excursion_cold_mv 6 0.05
* expect excursion_warm_mv 2 0.05
vpd pd 0 pwl(0 1.2 1u 1.2 1.001u 0 3u 0 3.001u 1.2 4u 1.2 4.001u 0)
vrel rel_amp 0 pwl(0 0 1.3u 0 1.301u 1.2 3u 1.2 3.001u 0 4.2u 0 4.201u 1.2)
vready ready 0 pwl(0 0 2.5u 0 2.501u 1.2 3u 1.2 3.001u 0 4.8u 0 4.801u 1.2)
vkick kick 0 pwl(0 0 5.5u 0 5.501u 1.2)
vline line 0 pwl(0 0 1u 0 2u 0.756 2.3u 0.75 3u 0.75 4u 0.748 4.3u 0.752 4.6u 0.75)

.control
set num_threads=1
tran 1n 6.5u
.endc
.include ../../benches/wake_measure.inc
.end
