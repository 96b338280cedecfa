SULVA macro bench: power-up, cold wake, 20 us power-down, warm wake, ten 2 pF kicks
.include ../spice/sulva_core.spice
.include seq_cosim.inc

* supply, ramped with PD high
vsupply vdd 0 pwl(0 0 2u {vdd})

* reference tap, 20 kOhm source, pin capacitance
vtap tap_source 0 0.75
rtap tap_source tap 20k
ctap tap 0 0.5p

* reference line
cline line 0 100p

* PD through 50 Ohm, 0.5 ns edges
vpd pd_source 0 pwl(0 0 2u {vdd} 3u {vdd} 3.0005u 0 8u 0 8.0005u {vdd} 28u {vdd} 28.0005u 0)
rpd pd_source pd 50

* CLK, 50 MHz through 50 Ohm, 0.5 ns edges
vclk clk_source 0 pulse(0 {vdd} 10n 0.5n 0.5n 9.5n 20n)
rclk clk_source clk 50

* kicks: a discharged 2 pF capacitor onto the line through 100 Ohm every 1 us from 31 us
vkick kick 0 pulse(0 {vdd} 31u 1n 1n 0.5u 1u 10)
vdump dump 0 pulse(0 {vdd} 31.6u 1n 1n 0.3u 1u 10)
skick line kick_plate kick 0 kick_switch
sdump kick_plate 0 dump 0 kick_switch
ckick kick_plate 0 2p
.model kick_switch sw vt=0.6 vh=0.05 ron=100 roff=1e13

* the core as a follower
* The operating point does not converge and ngspice starts from its transient fallback, at
* 0 V of supply, where it is harmless.
xcore vdd 0 tap line line en_bias rel_bias out_en rel_amp por_n bias_ok en_settle settled sulva_core

.control
set num_threads=1
save v(line) v(pd) v(rel_amp) v(ready) v(kick) v(en_bias) v(rel_bias) v(out_en) v(bias_ok) v(por_n) v(xcore.xota.n1) v(xcore.xota.n2)
tran 1n 41u

* held nodes against their settled values, just before each rel_amp
meas tran n1_op avg v(xcore.xota.n1) from=30.5u to=31u
meas tran n2_op avg v(xcore.xota.n2) from=30.5u to=31u
meas tran rel_cold when v(rel_amp)=0.6 rise=1
meas tran rel_warm when v(rel_amp)=0.6 rise=2
let before_cold = rel_cold - 2n
let before_warm = rel_warm - 2n
meas tran n1_cold find v(xcore.xota.n1) at=$&before_cold
meas tran n2_cold find v(xcore.xota.n2) at=$&before_cold
meas tran n1_warm find v(xcore.xota.n1) at=$&before_warm
meas tran n2_warm find v(xcore.xota.n2) at=$&before_warm
let n1_cold_mv = (n1_cold - n1_op) / 1m
let n2_cold_mv = (n2_cold - n2_op) / 1m
let n1_warm_mv = (n1_warm - n1_op) / 1m
let n2_warm_mv = (n2_warm - n2_op) / 1m
echo "n1_cold_mv = $&n1_cold_mv"
echo "n2_cold_mv = $&n2_cold_mv"
echo "n1_warm_mv = $&n1_warm_mv"
echo "n2_warm_mv = $&n2_warm_mv"
let held_n1 = v(xcore.xota.n1)
let held_n2 = v(xcore.xota.n2)

* warm wake and first kick for the datasheet plots, written into the run's folder
* The windows are copied onto a plot of their own, because wrdata writes the whole scale of the
* run with every vector, and the measures below need the run's plot current again.
let wake_first = length(time) * mean(time lt 27.8u)
let wake_final = length(time) * mean(time le 30u) - 1
let kick_first = length(time) * mean(time lt 30.9u)
let kick_final = length(time) * mean(time le 31.6u) - 1
let wake_time = time[wake_first, wake_final]
let wake_line = v(line)[wake_first, wake_final]
let wake_pd = v(pd)[wake_first, wake_final]
let wake_ready = v(ready)[wake_first, wake_final]
let wake_rel = v(rel_amp)[wake_first, wake_final]
let kick_time = time[kick_first, kick_final]
let kick_line = v(line)[kick_first, kick_final]
let kick_kick = v(kick)[kick_first, kick_final]
set run_plot = $curplot
setplot new
let time = {$run_plot}.wake_time
let line = {$run_plot}.wake_line
let pd = {$run_plot}.wake_pd
let ready = {$run_plot}.wake_ready
let rel_amp = {$run_plot}.wake_rel
setscale time
wrdata wake.txt line pd ready rel_amp
setplot new
let time = {$run_plot}.kick_time
let line = {$run_plot}.kick_line
let kick = {$run_plot}.kick_kick
setscale time
wrdata kick.txt line kick
setplot $run_plot

rusage time
.endc
.include event_measure.inc
.include wake_measure.inc
.end
