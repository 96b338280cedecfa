SULVA first wake: power-up with PD high, release 1 us after the ramp, the line at rest, one 2 pF kick
.include ../spice/sulva_core.spice
.include seq_cosim.inc

* supply, ramped over 1 us with PD high
vsupply vdd 0 pwl(0 0 1u {vdd})

* reference tap, 20 kOhm source, pin capacitance
vtap tap_source 0 0.75
rtap tap_source tap 20k
ctap tap 0 0.5p

* reference line, discharged
cline line 0 100p

* PD through 50 Ohm, 0.5 ns edges, released at 2 us
vpd pd_source 0 pwl(0 0 1u {vdd} 2u {vdd} 2.0005u 0)
rpd pd_source pd 50

* CLK, 50 MHz through 50 Ohm, 0.5 ns edges
vclk clk_source 0 pulse(0 {vdd} 10n 0.5n 0.5n 9.5n 20n)
rclk clk_source clk 50

* one kick at 6 us, after the window in which the line must rest
vkick kick 0 pulse(0 {vdd} 6u 1n 1n 0.5u 1u 1)
vdump dump 0 pulse(0 {vdd} 6.6u 1n 1n 0.3u 1u 1)
skick line kick_plate kick 0 kick_switch
sdump kick_plate 0 dump 0 kick_switch
ckick kick_plate 0 2p
.model kick_switch sw vt=0.6 vh=0.05 ron=100 roff=1e13

xcore vdd 0 tap line line en_bias rel_bias out_en rel_amp por_n bias_ok en_settle settled sulva_core

.control
set num_threads=1
save v(line) v(pd) v(rel_amp) v(ready) v(kick)
tran 1n 7u

* swing of the line 3 to 4 us after the release
let swing_from = 5u
let swing_to = 6u
rusage time
.endc
.include swing_measure.inc
.include wake_measure.inc
.end
