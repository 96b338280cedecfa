measure test: a cold wake with READY 150 ns after the line, a warm wake with READY 40 ns after it
* expect wakes 2 0
* expect wake_first_us 1.2 0.005
* expect wake_us 0.4 0.005
* expect ready_margin_ns 40 3
* expect ready_margin_cold_ns 150 3
* expect ready_margin_warm_ns 40 3
vpd pd 0 pwl(0 1.2 1u 1.2 1.001u 0 3u 0 3.001u 1.2 4u 1.2 4.001u 0)
vrel rel_amp 0 pwl(0 0 1.3u 0 1.301u 1.2 3u 1.2 3.001u 0 4.2u 0 4.201u 1.2)
vready ready 0 pwl(0 0 2.35u 0 2.351u 1.2 3u 1.2 3.001u 0 4.44u 0 4.441u 1.2)
vkick kick 0 pwl(0 0 5u 0 5.001u 1.2 5.5u 1.2 5.501u 0 6u 0 6.001u 1.2)
vline line 0 pwl(0 0 1u 0 2.2u 0.749 2.3u 0.75 3u 0.75 4u 0.745 4.4u 0.749 4.5u 0.75)

.control
set num_threads=1
tran 1n 7u
.endc
.include ../../benches/wake_measure.inc
.end
