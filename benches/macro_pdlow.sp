SULVA macro bench, PD low at power-up: the first wake comes from the supply ramp, then two 2 pF kicks
.include ../spice/sulva_core.spice
.include seq_cosim.inc

* supply, ramped with PD low
vsupply vdd 0 pwl(0 0 2u {vdd})

* reference tap, 20 kOhm source, pin capacitance
vtap tap_source 0 0.75
rtap tap_source tap 20k
ctap tap 0 0.5p

* reference line
cline line 0 100p

* PD through 50 Ohm, 0.5 ns edges
* PD is high only for the first 0.2 us, while VDD is below 0.12 V and no device of the macro
* conducts, so the macro sees PD low through the whole ramp. The edge at 0.2 us marks the start
* of the wake for the wake measures, which search each wake from a PD fall.
vpd pd_source 0 pwl(0 {vdd} 0.2u {vdd} 0.2005u 0)
rpd pd_source pd 50

* CLK, 50 MHz through 50 Ohm, 0.5 ns edges
vclk clk_source 0 pulse(0 {vdd} 10n 0.5n 0.5n 9.5n 20n)
rclk clk_source clk 50

* kicks: a discharged 2 pF capacitor onto the line through 100 Ohm at 12 us and 13 us
vkick kick 0 pulse(0 {vdd} 12u 1n 1n 0.5u 1u 2)
vdump dump 0 pulse(0 {vdd} 12.6u 1n 1n 0.3u 1u 2)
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
save v(line) v(pd) v(rel_amp) v(ready) v(kick) v(settled) v(por_n) v(bias_ok)
tran 1n 14u
rusage time
.endc
.include wake_measure.inc
.end
