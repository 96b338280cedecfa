* Wake and kick measures of the macro bench, shared with the test decks in tests/cases
* Needs the vectors line, pd, rel_amp, ready and kick, with tran's step as the grid.
* A wake is searched from each PD fall to the next PD rise or the first kick; a kick from its
* rising edge to the next kick or the end of the run. Every settling time is the last entry of
* LINE into final +- 1 mV, where final is the mean of LINE over the last 200 ns of the run.
* The first wake of a run is reported as cold and the last as warm; with one wake they are the same.

.control
let measure_bad = 1
let found_line = 0
let found_line = length(v(line))
let found_pd = 0
let found_pd = length(v(pd))
let found_rel = 0
let found_rel = length(v(rel_amp))
let found_ready = 0
let found_ready = length(v(ready))
let found_kick = 0
let found_kick = length(v(kick))
if found_line = 0 | found_pd = 0 | found_rel = 0 | found_ready = 0 | found_kick = 0
  echo "measure_error: a trace is missing (line, pd, rel_amp, ready, kick)"
  quit 1
end

linearize v(line) v(pd) v(rel_amp) v(ready) v(kick)
let points = length(time)
let t_end = time[points - 1]
let step = time[1] - time[0]
if points < 1000
  echo "measure_error: fewer than 1000 points on the grid"
  quit 1
end
let sane = vecmax(abs(v(line))) + vecmax(abs(v(pd))) + vecmax(abs(v(ready)))
if sane > 10 | sane < 0.1
  echo "measure_error: traces out of range"
  quit 1
end

* logic levels
let half = vecmax(v(pd)) / 2
if half < 0.3
  echo "measure_error: pd never rises to a logic level"
  quit 1
end
let pd_hi = v(pd) gt half
let rel_hi = v(rel_amp) gt half
let ready_hi = v(ready) gt half
let kick_hi = v(kick) gt half

* final and band
let last = time ge (t_end - 200n)
let final = mean(v(line) * last) / mean(last)
let outside = abs(v(line) - final) gt 1m

* edges, one grid step late
let later = time[1, points - 1]
let pd_fall = later * ((pd_hi[0, points - 2] - pd_hi[1, points - 1]) gt 0.5)
let pd_rise = later * ((pd_hi[1, points - 1] - pd_hi[0, points - 2]) gt 0.5)
let kick_rise = later * ((kick_hi[1, points - 1] - kick_hi[0, points - 2]) gt 0.5)
let never = 2 * t_end

* first kick
let t_kick = vecmin(kick_rise + never * (kick_rise eq 0))
if t_kick >= never
  echo "measure_error: no kick"
  quit 1
end

* every wake before the first kick
* The excursion counts only how far LINE leaves the band between its value at PD fall and
* final, so a plain recovery from droop reads zero.
let wake_us = -1
let wake_first_us = -1
let ready_margin_ns = 1e9
let ready_margin_cold_ns = 1e9
let ready_margin_warm_ns = 1e9
let excursion_cold_mv = -1
let excursion_warm_mv = -1
let wakes = 0
let wakes_unready = 0
let t_from = 0
dowhile 1
  let candidate = pd_fall * (pd_fall gt t_from) * (pd_fall lt t_kick)
  let t_fall = vecmin(candidate + never * (candidate eq 0))
  if t_fall >= never
    break
  end
  let rises = pd_rise * (pd_rise gt t_fall)
  let t_stop = vecmin(rises + never * (rises eq 0))
  if t_stop > t_kick
    let t_stop = t_kick
  end
  let window = (time ge t_fall) * (time lt t_stop)
  let t_out = vecmax(time * outside * window)
  let t_valid = t_out + step
  if t_out = 0
    let t_valid = t_fall
  end
  if t_out >= t_stop - 1.5 * step
    let t_valid = never
  end
  let released = time * rel_hi * window
  let t_rel = vecmin(released + never * (released eq 0))
  let readied = time * ready_hi * window
  let t_ready = vecmin(readied + never * (readied eq 0))
  let t_done = t_valid
  if t_rel > t_done
    let t_done = t_rel
  end
  let this_us = (t_done - t_fall) / 1u
  if t_done >= never
    let this_us = (t_stop - t_fall) / 1u * 10
  end
  let margin = (t_ready - t_valid) / 1n
  if t_ready >= never
    let wakes_unready = wakes_unready + 1
    let margin = 1e9
  end
  if t_valid >= never
    let margin = -(t_stop - t_fall) / 1n
  end
  if margin < ready_margin_ns
    let ready_margin_ns = margin
  end
  let at_fall = (time ge (t_fall - 1.5 * step)) * (time le t_fall)
  let held = mean(v(line) * at_fall) / mean(at_fall)
  let band_high = held
  let band_low = final
  if final > held
    let band_high = final
    let band_low = held
  end
  let above = vecmax((v(line) - band_high) * window)
  let below = vecmax((band_low - v(line)) * window)
  let this_excursion_mv = 0
  if above > 0
    let this_excursion_mv = above / 1m
  end
  if below > above & below > 0
    let this_excursion_mv = below / 1m
  end
  if wakes = 0
    let wake_first_us = this_us
    let ready_margin_cold_ns = margin
    let excursion_cold_mv = this_excursion_mv
  end
  let wake_us = this_us
  let ready_margin_warm_ns = margin
  let excursion_warm_mv = this_excursion_mv
  let wakes = wakes + 1
  let t_from = t_fall
end
if wakes = 0
  echo "measure_error: no PD fall before the first kick"
  quit 1
end

* every kick
let kick_ns = -1
let kicks_met = 0
let kicks = 0
let t_from = 0
dowhile 1
  let candidate = kick_rise * (kick_rise gt t_from)
  let t_start = vecmin(candidate + never * (candidate eq 0))
  if t_start >= never
    break
  end
  let nexts = kick_rise * (kick_rise gt t_start)
  let t_stop = vecmin(nexts + never * (nexts eq 0))
  if t_stop > t_end
    let t_stop = t_end
  end
  let window = (time ge t_start) * (time lt t_stop)
  let t_out = vecmax(time * outside * window)
  let this_ns = (t_out + step - t_start) / 1n
  if t_out = 0
    let this_ns = 0
  end
  let settled = t_out lt (t_stop - 1.5 * step)
  if settled = 0
    let this_ns = (t_stop - t_start) / 1n * 10
  end
  let ready_low = vecmax((1 - ready_hi) * window)
  if settled & ready_low = 0
    let kicks_met = kicks_met + 1
  end
  if this_ns > kick_ns
    let kick_ns = this_ns
  end
  let kicks = kicks + 1
  let t_from = t_start
end

let measure_bad = 0
echo "final_v = $&final"
echo "wakes = $&wakes"
echo "wake_first_us = $&wake_first_us"
echo "wake_us = $&wake_us"
echo "ready_margin_ns = $&ready_margin_ns"
echo "ready_margin_cold_ns = $&ready_margin_cold_ns"
echo "ready_margin_warm_ns = $&ready_margin_warm_ns"
echo "excursion_cold_mv = $&excursion_cold_mv"
echo "excursion_warm_mv = $&excursion_warm_mv"
echo "wakes_unready = $&wakes_unready"
echo "kicks = $&kicks"
echo "kick_ns = $&kick_ns"
echo "kicks_met = $&kicks_met"
.endc
