SULVA long sleep: power-up, cold wake, 1 ms of power-down, wake, one 2 pF kick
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

* PD: cold wake at 3 us, power-down at 8 us, wake at 1008 us
vpd pd_source 0 pwl(0 0 2u {vdd} 3u {vdd} 3.0005u 0 8u 0 8.0005u {vdd} 1008u {vdd} 1008.0005u 0)
rpd pd_source pd 50

* CLK, 50 MHz through 50 Ohm, 0.5 ns edges
* The clock is held low from 10 us to 1006 us. Behind the stop gate no flop sees it in
* power-down, and a millisecond of edges would only set time steps on an idle circuit.
vclk_early clk_mid 0 pulse(0 {vdd} 10n 0.5n 0.5n 9.5n 20n 499)
vclk_late clk_source clk_mid pulse(0 {vdd} 1006.01u 0.5n 0.5n 9.5n 20n)
rclk clk_source clk 50

* one kick, 5 us after the wake, which also sets the end of the wake search
vkick kick 0 pulse(0 {vdd} 1013u 1n 1n 0.5u 1u 1)
vdump dump 0 pulse(0 {vdd} 1013.6u 1n 1n 0.3u 1u 1)
skick line kick_plate kick 0 kick_switch
sdump kick_plate 0 dump 0 kick_switch
ckick kick_plate 0 2p
.model kick_switch sw vt=0.6 vh=0.05 ron=100 roff=1e13

* the core as a follower
xcore vdd 0 tap line line en_bias rel_bias out_en rel_amp por_n bias_ok en_settle settled sulva_core

.control
set num_threads=1
save v(line) v(pd) v(rel_amp) v(ready) v(kick)
tran 1n 1014u 0 10n

* droop over the sleep
let held_start = -1
let held_end = -1
meas tran held_start find v(line) at=8.5u
meas tran held_end find v(line) at=1008u
if held_start < 0 | held_end < 0
  echo "long sleep bench: the held line was not measured"
  quit 1
end
let droop_mv = (held_end - held_start) / 1m
echo "droop_mv = $&droop_mv"
rusage time
.endc
.include wake_measure.inc
.end
