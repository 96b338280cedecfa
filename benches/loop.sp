SULVA loop bench: unity-gain follower into 102 pF, loop broken at the inverting input
.include ../spice/sulva_core.spice
.include awake.inc

* loop break: closed at DC, opened above a fraction of a hertz
lbreak line sense 1e9
cinject sense inject 1
vinject inject 0 dc 0 ac 1

xcore vdd 0 tap line sense en_bias rel_bias out_en rel_amp por_n bias_ok en_settle settled sulva_core

.control
set num_threads=1
ac dec 100 1 1g
let loop_gain = -v(line) / v(sense)

* loop gain for the datasheet plot, written into the run's folder
let plot_db = db(loop_gain)
let plot_deg = cph(loop_gain) * 180 / pi
wrdata loop_gain.txt plot_db plot_deg
rusage time
.endc
.include loop_measure.inc
.end
