* Awake fixture shared by the small-signal benches: supply, tap, line load and static controls
vsupply vdd 0 {vdd}

* reference tap, 20 kOhm source, pin capacitance
vtap tap_source 0 0.75
* noiseless, so that the noise bench reads the buffer alone
rtap tap_source tap 20k noisy=0
ctap tap 0 0.5p

* line and one kick capacitor
cline line 0 102p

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

* sequencer inputs that POR_N, BIAS_OK and SETTLED drive
cpor_n por_n 0 3f
cbias_ok bias_ok 0 3f
csettled settled 0 3f
