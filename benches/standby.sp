SULVA standby bench: power-down current after a settled wake, then active power
.include ../spice/sulva.spice

* supply, ramped with PD high
vsupply vdd 0 pwl(0 0 1u {vdd})

* reference tap and line
vtap tap_source 0 0.75
rtap tap_source tap 20k
ctap tap 0 0.5p
cline line 0 100p

* PD: cold wake at 1.2 us, power-down from 3.5 us, warm wake at 5 us, READY about 1.2 us later
vpd pd_source 0 pwl(0 0 1u {vdd} 1.2u {vdd} 1.2005u 0 3.5u 0 3.5005u {vdd} 5u {vdd} 5.0005u 0)
rpd pd_source pd 50

* CLK, 50 MHz through 50 Ohm, 0.5 ns edges, running in power-down too
vclk clk_source 0 pulse(0 {vdd} 10n 0.5n 0.5n 9.5n 20n)
rclk clk_source clk 50

* whole macro
xdut vdd 0 tap line pd clk ready sulva
cready ready 0 5f

.control
set num_threads=1
save v(ready) v(line) v(vdd) i(vsupply)
* The time step is held to 0.5 ns. With 1 ns the run stopped with "timestep too small" during
* the cold wake at every corner once the sequencer's settle run went to 48 edges, and with 2 ns
* or 4 ns it stopped 0.1 us into the cold wake. The cost is about 25 CPU minutes a corner.
tran 1n 7.8u 0 0.5n

* every measure starts from a value that fails the check below
let supply_pd = 1
let supply_active = 1
let ready_at = -1
let level = -1
let line_awake = -1
meas tran supply_pd avg i(vsupply) from=4u to=5u
meas tran supply_active avg i(vsupply) from=7u to=7.5u
meas tran ready_at when v(ready)=0.6 rise=last
meas tran level avg v(vdd) from=7u to=7.5u
meas tran line_awake avg v(line) from=7u to=7.5u
let measured = (supply_pd lt 0) + (supply_active lt 0) + (ready_at gt 5u) + (level gt 0) + (line_awake gt 0)
if measured = 5
  let pd_current_ua = -supply_pd / 1u
  let active_uw = -supply_active * level / 1u
  let ready_us = ready_at / 1u
  * a core that has not woken leaves LINE far from the tap
  let line_awake_error_mv = abs(line_awake - 0.75) / 1m
  echo "pd_current_ua = $&pd_current_ua"
  echo "active_uw = $&active_uw"
  echo "ready_us = $&ready_us"
  echo "line_awake_error_mv = $&line_awake_error_mv"
else
  echo "standby bench: $&measured of 5 measures ran"
end
rusage time
.endc
.end
