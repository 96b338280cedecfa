* SULVA core: amplifier, bias, settle detector and the drivers of their control lines

.subckt sulva_core VDD VSS TAP LINE SENSE EN_BIAS REL_BIAS OUT_EN REL_AMP POR_N BIAS_OK EN_SETTLE SETTLED

* SPICE names are not case-sensitive, so no internal net may share a port's name:
* the buffered copies are amp_rel, bias_rel, leg_en, bias_en and settle_en.

* isolation lines, fast path
* amp_rel and bias_rel fall first on entry to power-down, so the held nodes are cut off
* before the currents and the output legs stop.
xrel_amp_buf amp_rel REL_AMP VDD VSS sg13g2_buf_2
xrel_amp_inv amp_rel_b amp_rel VDD VSS sg13g2_inv_2
xrel_bias_buf bias_rel REL_BIAS VDD VSS sg13g2_buf_1
xrel_bias_inv bias_rel_b bias_rel VDD VSS sg13g2_inv_1

* current and leg lines, delayed
xen_delay bias_en_late EN_BIAS VDD VSS sg13g2_dlygate4sd3_1
xen_buf bias_en bias_en_late VDD VSS sg13g2_buf_1
xen_inv bias_en_b bias_en VDD VSS sg13g2_inv_1
xout_delay leg_en_late OUT_EN VDD VSS sg13g2_dlygate4sd3_1
xout_buf leg_en leg_en_late VDD VSS sg13g2_buf_2
xout_inv leg_en_b leg_en VDD VSS sg13g2_inv_2

* detector enable, slowest of all
* Two delay cells make the detector turn off well after the output legs have opened, so the
* charge that its tails put on TAP at PD cannot reach LINE.
xsettle_delay1 settle_en_mid EN_SETTLE VDD VSS sg13g2_dlygate4sd3_1
xsettle_delay2 settle_en_late settle_en_mid VDD VSS sg13g2_dlygate4sd3_1
xsettle_buf settle_en settle_en_late VDD VSS sg13g2_buf_1
xsettle_inv settle_en_b settle_en VDD VSS sg13g2_inv_1

* blocks
xbias VDD VSS bias_en bias_en_b bias_rel bias_rel_b vbn vbnc vbp BIAS_OK POR_N sulva_bias
xota VDD VSS TAP SENSE LINE vbn vbnc vbp leg_en leg_en_b amp_rel amp_rel_b bias_rel sulva_ota
xsettle VDD VSS LINE TAP settle_en settle_en_b vbn SETTLED sulva_settle

.ends sulva_core
