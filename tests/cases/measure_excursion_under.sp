measure test: LINE drooped to 0.745 V, dips 5 mV below that, then overshoots final by 1.5 mV
* expect wakes 1 0
* expect excursion_cold_mv 5 0.05
* expect excursion_warm_mv 5 0.05
* expect wake_us 0.5333 0.005
vpd pd 0 pwl(0 1.2 1u 1.2 1.001u 0)
vrel rel_amp 0 pwl(0 0 1.2u 0 1.201u 1.2)
vready ready 0 pwl(0 0 1.9u 0 1.901u 1.2)
vkick kick 0 pwl(0 0 2.5u 0 2.501u 1.2)
vline line 0 pwl(0 0.745 1.2u 0.745 1.3u 0.740 1.45u 0.7515 1.7u 0.75)

.control
set num_threads=1
tran 1n 3.5u
.endc
.include ../../benches/wake_measure.inc
.end
