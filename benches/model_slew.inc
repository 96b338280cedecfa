* Slew run of the model bench: the awake core as a follower into 100 pF, 200 mV tap steps down and up
* Included after the corner header, the cell netlist and sulva_core.

vsupply vdd 0 {vdd}

* tap steps through the 20 kOhm source, 1 ns edges
vtap tap_source 0 pwl(0 0.75 1u 0.75 1.001u 0.55 3u 0.55 3.001u 0.75)
rtap tap_source tap 20k
ctap tap 0 0.5p

cline line 0 100p

* every release high, each through its own sequencer output resistance
ven en_source 0 {vdd}
ren en_source en_bias 1k
vrel_bias rel_bias_source 0 {vdd}
rrel_bias rel_bias_source rel_bias 1k
vout out_source 0 {vdd}
rout out_source out_en 1k
vrel_amp rel_amp_source 0 {vdd}
rrel_amp rel_amp_source rel_amp 1k
vsettle settle_source 0 {vdd}
rsettle settle_source en_settle 1k
cpor_n por_n 0 3f
cbias_ok bias_ok 0 3f
csettled settled 0 3f

xcore vdd 0 tap line line en_bias rel_bias out_en rel_amp por_n bias_ok en_settle settled sulva_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(line) v(tap_source)
tran 1n 5u
wrdata slew_trace.txt v(line) v(tap_source)
rusage time
.endc
