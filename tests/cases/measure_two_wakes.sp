measure test: a cold wake of 1.2 us, PD again, a warm wake of 0.4 us, two kicks
* expect wakes 2 0
* expect wake_first_us 1.2 0.005
* expect wake_us 0.4 0.005
* expect ready_margin_ns 50 3
* expect ready_margin_cold_ns 50 3
* expect ready_margin_warm_ns 100 3
* expect excursion_cold_mv 0 0.05
* expect excursion_warm_mv 0 0.05
vpd pd 0 pwl(0 1.2 1u 1.2 1.001u 0 3u 0 3.001u 1.2 4u 1.2 4.001u 0)
vrel rel_amp 0 pwl(0 0 1.3u 0 1.301u 1.2 3u 1.2 3.001u 0 4.2u 0 4.201u 1.2)
vready ready 0 pwl(0 0 2.25u 0 2.251u 1.2 3u 1.2 3.001u 0 4.5u 0 4.501u 1.2)
vkick kick 0 pwl(0 0 5u 0 5.001u 1.2 5.5u 1.2 5.501u 0 6u 0 6.001u 1.2)
vline line 0 pwl(0 0 1u 0 2.2u 0.749 2.3u 0.75 3u 0.75 4u 0.745 4.4u 0.749 4.5u 0.75)

.control
set num_threads=1
tran 1n 7u
.endc
.include ../../benches/wake_measure.inc
.end
