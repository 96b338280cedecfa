* SULVA hard macro: core and the gate netlist of the wake sequencer

.include sulva_core.spice

.subckt sulva VDD VSS TAP LINE PD CLK READY
xcore VDD VSS TAP LINE LINE en_bias rel_bias out_en rel_amp por_n bias_ok en_settle settled sulva_core
xseq VDD VSS CLK PD por_n bias_ok settled en_bias rel_bias out_en en_settle rel_amp READY sulva_seq
.ends sulva
