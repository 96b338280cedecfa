SULVA headroom bench: saturation margins of the amplifier at its operating point
.include ../spice/sulva_core.spice
.include awake.inc

xcore vdd 0 tap line line en_bias rel_bias out_en rel_amp por_n bias_ok en_settle settled sulva_core

.control
set num_threads=1
op

* Every MOS device is listed, because the extracted core renumbers them; the post script
* finds each device by its nets and prints Vds - Vdsat in mV.
show n : vds vsat
rusage time
.endc
.end
