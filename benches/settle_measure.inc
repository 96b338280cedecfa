* Measures of the settle bench, shared with the test decks in tests/settle
* Needs the nodes vdd, line, tap, settled and en and the elements vsupply, vline, vline_hold, cline,
* ven and venb of benches/settle.sp. Runs its own three transients.

.control
set num_threads=1
save v(vdd) v(line) v(tap) v(settled) v(en) i(vsupply)

* enable edges
* Every run leaves the first 2 us to the start-up of the bench.
tran 1n 7u
let vsup = v(vdd)[length(v(vdd)) - 1]
let half = vsup / 2
set supply = "$&vsup"
set half = "$&half"
let supply_off_a = 1
let supply_off_b = 1
let supply_on = 1
let tap_before = -1
let line_before = -1
let line_on = -1
let line_off = -1
let tap_on_high = -1
let tap_on_low = -1
let tap_off_high = -1
let tap_off_low = -1
let flag_on = -1
meas tran supply_off_a avg i(vsupply) from=2.5u to=3u
meas tran supply_on avg i(vsupply) from=5u to=6u
meas tran supply_off_b avg i(vsupply) from=6.5u to=7u
meas tran tap_before avg v(tap) from=2.8u to=3u
meas tran line_before avg v(line) from=2.8u to=3u
meas tran line_on find v(line) at=5.9u
meas tran line_off find v(line) at=6.9u
meas tran tap_on_high max v(tap) from=3u to=4u
meas tran tap_on_low min v(tap) from=3u to=4u
meas tran tap_off_high max v(tap) from=6u to=7u
meas tran tap_off_low min v(tap) from=6u to=7u
meas tran flag_on when v(settled)=$half rise=1 from=3u
let measured = (supply_on lt 0) + (tap_before gt 0) + (line_before gt 0) + (line_on gt 0)
let measured = measured + (line_off gt 0) + (tap_on_high gt 0) + (tap_on_low gt 0)
let measured = measured + (tap_off_high gt 0) + (tap_off_low gt 0) + (flag_on gt 3u)
let measured = measured + (supply_off_a lt 1) + (supply_off_b lt 1)
let supply_on_ua = -supply_on / 1u
let supply_off_ua = -supply_off_a / 1u
if -supply_off_b / 1u gt supply_off_ua
  let supply_off_ua = -supply_off_b / 1u
end
let tap_step_on_mv = max(tap_on_high - tap_before, tap_before - tap_on_low) / 1m
let tap_step_off_mv = max(tap_off_high - tap_before, tap_before - tap_off_low) / 1m
let line_step_on_mv = (line_on - line_before) / 1m
let line_step_off_mv = (line_off - line_on) / 1m
let flag_on_ns = (flag_on - 3u) / 1n
set first_measured = "$&measured"
set supply_on_ua = "$&supply_on_ua"
set supply_off_ua = "$&supply_off_ua"
set tap_step_on_mv = "$&tap_step_on_mv"
set tap_step_off_mv = "$&tap_step_off_mv"
set line_step_on_mv = "$&line_step_on_mv"
set line_step_off_mv = "$&line_step_off_mv"
set flag_on_ns = "$&flag_on_ns"

* slow ramps, 10 mV/us: -40 mV to +40 mV about TAP and back
alter @vline_hold[pwl] = [ 0 1 1u 1 ]
alter cline = 1p
alter @ven[pwl] = [ 0 0 2u 0 2.001u $supply ]
alter @venb[pwl] = [ 0 $supply 2u $supply 2.001u 0 ]
alter @vline[pwl] = [ 0 0.71 3u 0.71 11u 0.79 12u 0.79 20u 0.71 ]
tran 2n 20u
let rise_low = -1
let fall_high = -1
let rise_high = -1
let fall_low = -1
let up_edges = -1
meas tran rise_low when v(settled)=$half rise=1 from=3u to=11u
meas tran fall_high when v(settled)=$half fall=1 from=3u to=11u
meas tran rise_high when v(settled)=$half rise=1 from=12u to=20u
meas tran fall_low when v(settled)=$half fall=1 from=12u to=20u
let measured = $first_measured + (rise_low gt 3u) + (fall_high gt rise_low) + (rise_high gt 12u)
let measured = measured + (fall_low gt rise_high)
let gap = v(line) - v(tap)
let low_rise = -1
let high_fall = -1
let high_rise = -1
let low_fall = -1
meas tran low_rise find gap at=$&rise_low
meas tran high_fall find gap at=$&fall_high
meas tran high_rise find gap at=$&rise_high
meas tran low_fall find gap at=$&fall_low
* each threshold is the mean of the two ramp directions, which also cancels the delay
let threshold_high = (high_fall + high_rise) / 2
let threshold_low = (low_rise + low_fall) / 2
let threshold_high_mv = threshold_high / 1m
let threshold_low_mv = threshold_low / 1m
let hysteresis_mv = max(abs(high_fall - high_rise), abs(low_rise - low_fall)) / 1m
* a flag that chatters on the ramps gives more than two edges each way
let flag_logic = v(settled) gt $half
let flag_logic = flag_logic * (time ge 3u)
let points = length(flag_logic)
let flag_edges = mean(abs(flag_logic[1, points - 1] - flag_logic[0, points - 2])) * (points - 1)
set second_measured = "$&measured"
set threshold_high_mv = "$&threshold_high_mv"
set threshold_low_mv = "$&threshold_low_mv"
set hysteresis_mv = "$&hysteresis_mv"
set flag_edges = "$&flag_edges"
let step_high_out = 0.75 + threshold_high + 5m
let step_high_in = 0.75 + threshold_high - 5m
let step_low_out = 0.75 + threshold_low - 5m
let step_low_in = 0.75 + threshold_low + 5m
set step_high_out = "$&step_high_out"
set step_high_in = "$&step_high_in"
set step_low_out = "$&step_low_out"
set step_low_in = "$&step_low_in"

* 5 mV overdrive steps about each threshold, from the window centre and back in, 1 ns edges
alter @vline[pwl] = [ 0 0.75 3u 0.75 3.001u $step_high_out 4u $step_high_out 4.001u $step_high_in 5u $step_high_in 5.001u 0.75 6u 0.75 6.001u $step_low_out 7u $step_low_out 7.001u $step_low_in 8u $step_low_in ]
tran 1n 8u
let out_high = -1
let in_high = -1
let out_low = -1
let in_low = -1
meas tran out_high when v(settled)=$half fall=1 from=3u to=4u
meas tran in_high when v(settled)=$half rise=1 from=4u to=5u
meas tran out_low when v(settled)=$half fall=1 from=6u to=7u
meas tran in_low when v(settled)=$half rise=1 from=7u to=8u
let measured = $second_measured + (out_high gt 3u) + (in_high gt 4u) + (out_low gt 6u) + (in_low gt 7u)
let delay_high_out_ns = (out_high - 3.0005u) / 1n
let delay_high_in_ns = (in_high - 4.0005u) / 1n
let delay_low_out_ns = (out_low - 6.0005u) / 1n
let delay_low_in_ns = (in_low - 7.0005u) / 1n
let delay_ns = max(max(delay_high_out_ns, delay_high_in_ns), max(delay_low_out_ns, delay_low_in_ns))

* figures
if measured = 20
  echo "threshold_high_mv = $threshold_high_mv"
  echo "threshold_low_mv = $threshold_low_mv"
  echo "hysteresis_mv = $hysteresis_mv"
  echo "flag_edges = $flag_edges"
  echo "delay_ns = $&delay_ns"
  echo "delay_high_out_ns = $&delay_high_out_ns"
  echo "delay_high_in_ns = $&delay_high_in_ns"
  echo "delay_low_out_ns = $&delay_low_out_ns"
  echo "delay_low_in_ns = $&delay_low_in_ns"
  echo "supply_on_ua = $supply_on_ua"
  echo "supply_off_ua = $supply_off_ua"
  echo "flag_on_ns = $flag_on_ns"
  echo "tap_step_on_mv = $tap_step_on_mv"
  echo "tap_step_off_mv = $tap_step_off_mv"
  echo "line_step_on_mv = $line_step_on_mv"
  echo "line_step_off_mv = $line_step_off_mv"
else
  echo "settle bench: $&measured of 20 measures ran"
end
rusage time
.endc
