* Wake run of the model bench: power-up, cold wake, a warm wake after 10 us of power-down for the fit,
* and the macro bench's warm wake after 20 us of power-down for the comparison, without kicks
* Included after the corner header, the cell netlist, sulva_core and the sequencer's d_cosim lines.

* supply, ramped with PD high
vsupply vdd 0 pwl(0 0 2u {vdd})

* reference tap, 20 kOhm source, pin capacitance
vtap tap_source 0 0.75
rtap tap_source tap 20k
ctap tap 0 0.5p

* reference line
cline line 0 100p

* PD through 50 Ohm, 0.5 ns edges
vpd pd_source 0 pwl(0 0 2u {vdd} 3u {vdd} 3.0005u 0 8u 0 8.0005u {vdd} 18u {vdd} 18.0005u 0
+ 21u 0 21.0005u {vdd} 41u {vdd} 41.0005u 0)
rpd pd_source pd 50

* CLK, 50 MHz through 50 Ohm, 0.5 ns edges
vclk clk_source 0 pulse(0 {vdd} 10n 0.5n 0.5n 9.5n 20n)
rclk clk_source clk 50

* end of the wake search
* The wake measures search a wake up to the first kick. No kick is applied here: this edge
* only closes the search window, 200 ns before the end of the run, over which final is taken.
vkick kick 0 pwl(0 0 42.3u 0 42.301u {vdd})

xcore vdd 0 tap line line en_bias rel_bias out_en rel_amp por_n bias_ok en_settle settled sulva_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(line) v(pd) v(rel_amp) v(ready) v(kick) v(en_bias) v(out_en) v(bias_ok) v(por_n) v(settled) v(en_settle) v(vdd)
tran 1n 42.5u
wrdata wake_trace.txt v(line) v(pd) v(rel_amp) v(ready) v(en_bias) v(out_en) v(bias_ok) v(por_n) v(settled) v(en_settle) v(vdd)
rusage time
.endc
