* sulva_seq RTL in Icarus through d_cosim

* inputs, threshold at half supply
* The bridge delay is kept at 10 ps, because the 0.5 ns edges of the bench
* already place the crossing and no cell delay belongs here.
aseq_in [clk pd por_n bias_ok settled] [seq_clk seq_pd seq_por_n seq_bias_ok seq_settled] seq_adc
.model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* logic
* The RTL has no delays. With 300 ps here and the 1 ns output edge, an output
* crosses half of VDD 0.8 ns after the CLK edge, where the gate netlist as
* transistors at typical takes 0.85 ns into a kit buffer.
aseq [seq_clk seq_pd seq_por_n seq_bias_ok seq_settled] [seq_en_bias seq_rel_bias seq_out_en seq_en_settle seq_rel_amp seq_ready] seq_rtl
.model seq_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/seq/sulva_seq.vvp"] delay=300p)

* outputs, 1 ns edges as from a kit buffer cell
aseq_out [seq_en_bias seq_rel_bias seq_out_en seq_en_settle seq_rel_amp seq_ready] [en_bias rel_bias out_en en_settle rel_amp ready] seq_dac
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
