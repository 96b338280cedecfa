SULVA sequencer leakage bench: gate netlist in power-down with its clock running
vsupply vdd 0 {vdd}

* PD high, POR_N high, BIAS_OK low, as in power-down
vpd pd_source 0 {vdd}
rpd pd_source pd 50
vpor por_source 0 {vdd}
rpor por_source por_n 1k
vbias_ok bias_ok_source 0 0
rbias_ok bias_ok_source bias_ok 1k
vsettled settled_source 0 0
rsettled settled_source settled 1k

* CLK, 50 MHz through 50 Ohm, 0.5 ns edges
vclk clk_source 0 pulse(0 {vdd} 10n 0.5n 0.5n 9.5n 20n)
rclk clk_source clk 50

xseq vdd 0 clk pd por_n bias_ok settled en_bias rel_bias out_en en_settle rel_amp ready sulva_seq

* loads: the control-line drivers of the core on their own supply
vload load_supply 0 {vdd}
xload_en en_load en_bias load_supply 0 sg13g2_dlygate4sd3_1
xload_rel_bias rel_bias_load rel_bias load_supply 0 sg13g2_buf_1
xload_out out_load out_en load_supply 0 sg13g2_dlygate4sd3_1
xload_rel_amp rel_amp_load rel_amp load_supply 0 sg13g2_buf_2
xload_settle settle_load en_settle load_supply 0 sg13g2_dlygate4sd3_1
cready ready 0 5f

.control
set num_threads=1
save i(vsupply) v(ready) v(xseq.vdds)
tran 1n 1.5u
meas tran supply_seq avg i(vsupply) from=0.5u to=1.5u
meas tran switched_rail avg v(xseq.vdds) from=0.5u to=1.5u
let sequencer_pd_ua = -supply_seq / 1u
echo "sequencer_pd_ua = $&sequencer_pd_ua"
echo "switched_rail_v = $&switched_rail"
rusage time
.endc
.end
