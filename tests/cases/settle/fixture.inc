* Stand-in for the settle bench in the measure tests: the sources of benches/settle.sp around a
* behavioural detector with known thresholds, delays, currents and enable charge
vsupply vdd 0 {vdd}

vtap tap_source 0 0.75
rtap tap_source tap 20k
ctap tap 0 0.5p

vline line_source 0 0.75
rline line_source line 1meg
sline line_source line line_hold 0 line_switch
vline_hold line_hold 0 pwl(0 1 2.5u 1 2.501u 0)
.model line_switch sw vt=0.5 vh=0.1 ron=50 roff=1e13
cline line 0 100p

ven en_source 0 pwl(0 0 3u 0 3.001u {vdd} 6u {vdd} 6.001u 0)
venb enb_source 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 6u 0 6.001u {vdd})
ren en_source en 1k
renb enb_source enb 1k

* comparators: each output is an ideal decision behind its own RC, so the flag answers tau ln 2
* after LINE crosses a threshold
bhigh high_raw 0 v = (v(en) > {vdd} / 2) * (v(line) - v(tap) < {threshold_high})
rhigh high_raw high 1k
chigh high 0 {cap_high}
blow low_raw 0 v = (v(en) > {vdd} / 2) * (v(line) - v(tap) > {threshold_low})
rlow low_raw low 1k
clow low 0 {cap_low}
bflag settled 0 v = {flag_gain} * {vdd} * (v(high) > 0.5) * (v(low) > 0.5)

* supply current while on and off
bsupply vdd 0 i = (v(en) > {vdd} / 2) ? {current_on} : {current_off}

* enable charge: 1 fF onto TAP (about 2.4 mV, decaying) and 0.1 pF onto LINE (1.2 mV that stays)
ctap_kick en tap 1f
cline_kick en line 0.1p
