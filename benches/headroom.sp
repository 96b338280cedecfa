SULVA headroom bench: saturation margins of the amplifier at its operating point
.include ../spice/sulva_core.spice
.include awake.inc

xcore vdd 0 tap line line en_bias rel_bias out_en rel_amp por_n bias_ok en_settle settled sulva_core

.control
set num_threads=1
op

* margins of the devices that must stay saturated, Vds - Vdsat in mV
let margin_cascode1_mv = @n.xcore.xota.xmt1c.nsg13_lv_nmos[vsat] / 1m
let margin_pair_mv = @n.xcore.xota.xm1t.nsg13_lv_nmos[vsat] / 1m
let margin_pair_diode_mv = @n.xcore.xota.xm2t.nsg13_lv_nmos[vsat] / 1m
let margin_load_mv = @n.xcore.xota.xm4b.nsg13_lv_pmos[vsat] / 1m
let margin_tail2_mv = @n.xcore.xota.xmt2.nsg13_lv_pmos[vsat] / 1m
let margin_pair2_mv = @n.xcore.xota.xm6.nsg13_lv_pmos[vsat] / 1m
let margin_load2_mv = @n.xcore.xota.xm8.nsg13_lv_nmos[vsat] / 1m
let margin_m10_mv = @n.xcore.xota.xm10b.nsg13_lv_pmos[vsat] / 1m
let margin_m11_mv = @n.xcore.xota.xm11.nsg13_lv_nmos[vsat] / 1m

* the tail mirror runs at the reference unit's drain level, so it is printed apart
let margin_tail1_mirror_mv = @n.xcore.xota.xmt1.nsg13_lv_nmos[vsat] / 1m

* source-side segments of the split devices, in triode by design
let pair_source_vds_mv = @n.xcore.xota.xm1b.nsg13_lv_nmos[vds] / 1m
let load_source_vds_mv = abs(@n.xcore.xota.xm4t.nsg13_lv_pmos[vds]) / 1m
let m10_source_vds_mv = abs(@n.xcore.xota.xm10t.nsg13_lv_pmos[vds]) / 1m

* output leg switches, drop at quiescent current
let leg_p_drop_mv = abs(@n.xcore.xota.xmsp.nsg13_lv_pmos[vds]) / 1m
let leg_n_drop_mv = abs(@n.xcore.xota.xmsn.nsg13_lv_pmos[vds]) / 1m

let headroom_min_mv = margin_cascode1_mv
foreach margin margin_pair_mv margin_pair_diode_mv margin_load_mv margin_tail2_mv margin_pair2_mv margin_load2_mv margin_m10_mv margin_m11_mv
  if $margin < headroom_min_mv
    let headroom_min_mv = $margin
  end
end

print margin_cascode1_mv margin_pair_mv margin_pair_diode_mv margin_load_mv margin_tail2_mv
print margin_pair2_mv margin_load2_mv margin_m10_mv margin_m11_mv margin_tail1_mirror_mv
print pair_source_vds_mv load_source_vds_mv m10_source_vds_mv leg_p_drop_mv leg_n_drop_mv
echo "headroom_min_mv = $&headroom_min_mv"
rusage time
.endc
.end
