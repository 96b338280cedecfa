SULVA loop bench on the drawn core: unity-gain follower into 102 pF, loop broken at the inverting input
* The bias block and the settle detector stay schematics here; they are judged in the models configuration.
.include ../build/layout/sulva_bias_sub.spice
.include ../build/layout/sulva_settle_sub.spice
.include ../spice/sulva_core.spice
.include ../benches/awake.inc

* loop break: closed at DC, opened above a fraction of a hertz
lbreak line sense 1e9
cinject sense inject 1
vinject inject 0 dc 0 ac 1

xcore vdd 0 tap line sense en_bias rel_bias out_en rel_amp por_n bias_ok en_settle settled sulva_core

.control
set num_threads=1
ac dec 100 1 1g
let loop_gain = -v(line) / v(sense)
.endc
.include ../benches/loop_measure.inc
.end
