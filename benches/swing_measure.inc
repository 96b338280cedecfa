* Peak-to-peak swing of LINE in a window, shared with the test decks in tests/cases
* Needs the vector line and swing_from and swing_to set by the deck, in seconds.

.control
let found_line = 0
let found_line = length(v(line))
let found_window = 0
let found_window = length(swing_from) + length(swing_to)
if found_line = 0 | found_window < 2
  echo "measure_error: line or the swing window is missing"
  quit 1
end
let t_last = time[length(time) - 1]
if swing_from < 0 | swing_to <= swing_from | swing_to > t_last
  echo "measure_error: the swing window lies outside the run"
  quit 1
end

let swing_high = -1e3
let swing_low = 1e3
meas tran swing_high max v(line) from=$&swing_from to=$&swing_to
meas tran swing_low min v(line) from=$&swing_from to=$&swing_to
if swing_high < swing_low
  echo "measure_error: the swing measures did not run"
  quit 1
end
let line_swing_mv = (swing_high - swing_low) / 1m
echo "line_swing_mv = $&line_swing_mv"
.endc
