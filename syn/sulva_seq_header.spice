* sulva_seq: gate netlist from write_spice behind its PMOS header, hand-written

.subckt sulva_seq VDD VSS CLK PD POR_N BIAS_OK SETTLED EN_BIAS REL_BIAS OUT_EN EN_SETTLE REL_AMP READY
xgates CLK PD POR_N BIAS_OK SETTLED EN_BIAS REL_BIAS OUT_EN EN_SETTLE REL_AMP READY VDD VSS vdds header_off sulva_seq_gates

* header on the power-down latch
* Short channel, because a longer one has a lower threshold in this kit and
* leaks more. The decap cells hold vdds across the clock edges.
xheader vdds header_off VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xdecap_vdds1 vdds VSS sg13g2_decap_8
xdecap_vdds2 vdds VSS sg13g2_decap_8
xdecap_vdds3 vdds VSS sg13g2_decap_8
xdecap_vdds4 vdds VSS sg13g2_decap_8
.ends sulva_seq
