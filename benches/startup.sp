SULVA bias start-up: supply ramp, EN release after 20 us of power-down, cold wake onto discharged lines

* supply
VDD vdd 0 PWL(0 0 2u {vdd})

* supply of the line loads, kept apart so that I(VDD) is the bias block alone
vload vdd_load 0 PWL(0 0 2u {vdd})

* controls through 1 kOhm with 1 ns edges
* first run: EN and REL ramp with the supply, REL falls at 10 us and EN 10 ns later,
* EN returns at 30 us and REL at 31 us
ven en_source 0 PWL(0 0 2u {vdd} 10.01u {vdd} 10.011u 0 30u 0 30.001u {vdd})
venb enb_source 0 PWL(0 0 10.01u 0 10.011u {vdd} 30u {vdd} 30.001u 0)
vrel rel_source 0 PWL(0 0 2u {vdd} 10u {vdd} 10.001u 0 31u 0 31.001u {vdd})
vrelb relb_source 0 PWL(0 0 10u 0 10.001u {vdd} 31u {vdd} 31.001u 0)
ren en_source en 1k
renb enb_source enb 1k
rrel rel_source rel 1k
rrelb relb_source relb 1k

* device under test
* The operating point does not converge and ngspice starts each run from its transient
* fallback, at 0 V of supply, where it is harmless.
xbias vdd 0 en enb rel relb vbn vbnc vbp bias_ok por_n sulva_bias

* bias_ok and por_n each drive one kit flop input
cbias_ok bias_ok 0 3f
cpor_n por_n 0 3f

* next stage: the amplifier, tails released with the lines, output legs open
xota vdd_load 0 ota_in ota_in ota_out vbn vbnc vbp 0 vdd_load rel relb rel sulva_ota
vota_in ota_in 0 0.75
cota_out ota_out 0 100p

* one unit of each amplifier tail, as a probe of the line currents
* The amplifier runs open loop here, so n1 and n2 wander for microseconds and its supply
* current with them. Start-up is read from these copies of MT1 with MT1C and of MT2 instead,
* which see the lines alone.
xprobe_n probe_n vbnc probe_mid 0 sg13_lv_nmos w=2u l=0.5u ng=1
xprobe_tail probe_mid vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1
vprobe_n probe_n 0 0.45
xprobe_p probe_p vbp vdd_probe vdd_probe sg13_lv_pmos w=2u l=2u ng=1
vprobe_supply vdd_probe 0 PWL(0 0 2u {vdd})
vprobe_p probe_p 0 0.6

.control
set num_threads=1
save v(xota.tm1) v(vdd) v(en) v(rel) v(bias_ok) v(por_n) v(vbn) v(vbnc) v(vbp) i(vdd) i(vload) i(vprobe_n) i(vprobe_p) @n.xbias.xmn_core1.nsg13_lv_nmos[ids]

* supply ramp with EN high, then power-down and EN release
tran 2n 34u
let core = @n.xbias.xmn_core1.nsg13_lv_nmos[ids]
* The amplifier is simulated as drawn, so its legs are read as its own supply current.
let leg = -i(vload)
let vsup = v(vdd)[length(v(vdd)) - 1]
let half = vsup / 2

* every measure starts from -1, so one that fails is caught below
let core_final = -1
let por_time = -1
let por_supply = -1
let ramp_hit = -1
let wake_hit = -1
let ok_hit = -1
let pd_avg = 1
meas tran core_final find core at=9.9u
meas tran por_time when v(por_n)=$&half rise=1
meas tran por_supply find v(vdd) when v(por_n)=$&half rise=1
let error_core = abs(core / core_final - 1)
meas tran ramp_hit when error_core=0.05 fall=last from=0 to=9.9u
meas tran wake_hit when error_core=0.05 fall=last from=30u to=33.9u
meas tran ok_hit when v(bias_ok)=$&half rise=1 from=30u to=34u
meas tran pd_avg avg i(vdd) from=28u to=30u
meas tran vbn_held find v(vbn) at=10.05u
meas tran vbn_late find v(vbn) at=30u
meas tran vbnc_held find v(vbnc) at=10.05u
meas tran vbnc_late find v(vbnc) at=30u
meas tran vbp_held find v(vbp) at=10.05u
meas tran vbp_late find v(vbp) at=30u
meas tran vbn_run find v(vbn) at=9.9u
meas tran vbnc_run find v(vbnc) at=9.9u
meas tran vbp_run find v(vbp) at=9.9u
meas tran mirror_drain find v(xota.tm1) at=9.9u
meas tran leg_run find leg at=9.9u
let measured = (core_final gt 0) + (por_time gt 0) + (por_supply gt 0) + (ramp_hit gt 0)
let measured = measured + (wake_hit gt 0) + (ok_hit gt 0) + (pd_avg lt 0)

let start_ramp = 1e6 * (ramp_hit - 2u)
if start_ramp lt 0
  let start_ramp = 0
end
let start_pd = 1e6 * (wake_hit - 30u)
let ok_delay = 1e6 * (ok_hit - 30u)
let rel_time = 5u + 1e-6 * ok_delay + 100n
let rel_edge = rel_time + 1n
let unit_ua = 1e6 * core_final
let pd_current_ua = -1e6 * pd_avg
let drift_vbn_mv = 1e3 * (vbn_late - vbn_held)
let drift_vbnc_mv = 1e3 * (vbnc_late - vbnc_held)
let drift_vbp_mv = 1e3 * (vbp_late - vbp_held)
let por_ramp_us = 1e6 * por_time
let amp_units = leg_run / core_final
set mirror_drain_v = "$&mirror_drain"
set amp_units = "$&amp_units"
set first_measured = "$&measured"
set start_ramp_us = "$&start_ramp"
set start_pd_us = "$&start_pd"
set bias_ok_us = "$&ok_delay"
set unit_ua = "$&unit_ua"
set pd_current_ua = "$&pd_current_ua"
set drift_vbn_mv = "$&drift_vbn_mv"
set drift_vbnc_mv = "$&drift_vbnc_mv"
set drift_vbp_mv = "$&drift_vbp_mv"
set vbn_v = "$&vbn_run"
set vbnc_v = "$&vbnc_run"
set vbp_v = "$&vbp_run"
set por_ramp_us = "$&por_ramp_us"
set por_ramp_v = "$&por_supply"
set supply = "$&vsup"
set rel_time = "$&rel_time"
set rel_edge = "$&rel_edge"

* cold wake: supply ramp with EN and REL low, EN at 5 us, REL 100 ns after bias_ok
alter @ven[pwl] = [ 0 0 5u 0 5.001u $supply ]
alter @venb[pwl] = [ 0 0 2u $supply 5u $supply 5.001u 0 ]
alter @vrel[pwl] = [ 0 0 $rel_time 0 $rel_edge $supply ]
alter @vrelb[pwl] = [ 0 0 2u $supply $rel_time $supply $rel_edge 0 ]
tran 2n 10u
let half = $supply / 2
let cold_por = -1
let cold_supply = -1
let mirror_n_final = -1
let mirror_p_final = -1
let cold_n = -1
let cold_p = -1
meas tran cold_por when v(por_n)=$&half rise=1
meas tran cold_supply find v(vdd) when v(por_n)=$&half rise=1
let mirror_n = -i(vprobe_n)
let mirror_p = i(vprobe_p)
meas tran mirror_n_final find mirror_n at=9.9u
meas tran mirror_p_final find mirror_p at=9.9u
let error_n = abs(mirror_n / mirror_n_final - 1)
let error_p = abs(mirror_p / mirror_p_final - 1)
meas tran cold_n when error_n=0.05 fall=last from=5u to=9.9u
meas tran cold_p when error_p=0.05 fall=last from=5u to=9.9u
let cold_leg = cold_n
if cold_p gt cold_n
  let cold_leg = cold_p
end
let measured = $first_measured + (cold_por gt 0) + (cold_supply gt 0) + (mirror_n_final gt 0) + (mirror_p_final gt 0)
let measured = measured + (cold_n gt 0) + (cold_p gt 0)

* figures
if measured = 13
  let start_cold_us = 1e6 * (cold_leg - 5u)
  let start_us = $start_ramp_us
  if $start_pd_us gt start_us
    let start_us = $start_pd_us
  end
  if start_cold_us gt start_us
    let start_us = start_cold_us
  end
  let por_release_us = $por_ramp_us
  let por_supply_v = $por_ramp_v
  if 1e6 * cold_por gt por_release_us
    let por_release_us = 1e6 * cold_por
  end
  if cold_supply gt por_supply_v
    let por_supply_v = cold_supply
  end
  echo "start_us = $&start_us"
  echo "start_ramp_us = $start_ramp_us"
  echo "start_pd_us = $start_pd_us"
  echo "start_cold_us = $&start_cold_us"
  echo "bias_ok_us = $bias_ok_us"
  echo "por_release_us = $&por_release_us"
  echo "por_supply_v = $&por_supply_v"
  echo "unit_ua = $unit_ua"
  echo "vbn_v = $vbn_v"
  echo "vbnc_v = $vbnc_v"
  echo "vbp_v = $vbp_v"
  echo "mirror_drain_v = $mirror_drain_v"
  echo "amp_units = $amp_units"
  echo "pd_current_ua = $pd_current_ua"
  echo "drift_vbn_mv = $drift_vbn_mv"
  echo "drift_vbnc_mv = $drift_vbnc_mv"
  echo "drift_vbp_mv = $drift_vbp_mv"
else
  echo "startup bench: $&measured of 13 measures ran"
end
rusage time
.endc

.end
