* Loop measures of the loop benches, shared with the test decks in tests/cases
* Needs the complex vector loop_gain over an AC sweep that starts below fu.
* The phase margin is read at every fall through 0 dB, at its worst. The gain margin is the loop gain at
* every later crossing of -180 degrees (modulo 360), at its worst, because a lightly damped
* pole pair above fu can lift the loop back over 0 dB while the phase margin still reads well.

.control
let found_loop = 0
let found_loop = length(loop_gain)
if found_loop < 20
  echo "measure_error: no loop gain, or fewer than 20 points"
  quit 1
end

let loop_db = db(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi
let loop_freq = real(frequency)
let points = length(loop_freq)
let dc_gain_db = loop_db[0]
if dc_gain_db <= 0
  echo "measure_error: the loop gain starts below 0 dB"
  quit 1
end

* first unity crossing
let unity = -1
let phase_at_unity = 1000
meas ac unity when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity
if unity <= 0 | phase_at_unity = 1000
  echo "measure_error: the loop gain never falls to 0 dB"
  quit 1
end
let ugf_mhz = unity / 1meg

* A loop that has turned past -360 degrees reads as a positive phase, so it is folded back first.
let phase_folded = phase_at_unity - 360 * ceil(phase_at_unity / 360)
let first_margin = 180 + phase_folded

* every later fall through 0 dB
* A pole pair above fu can lift the loop back over 0 dB with its phase turned either way, so the
* phase margin is the worst over every fall, and the number of falls is printed.
let fall_from = loop_db[0, points - 2]
let fall_to = loop_db[1, points - 1]
let falling = (fall_from gt 0) * (fall_to le 0)
let falls = mean(falling) * length(falling)
let fall_phase_from = loop_phase[0, points - 2]
let fall_phase_to = loop_phase[1, points - 1]
let fall_span = fall_from - fall_to + (falling eq 0)
let fall_phase = fall_phase_from + fall_from / fall_span * (fall_phase_to - fall_phase_from)
let fall_margin = 180 + fall_phase - 360 * ceil(fall_phase / 360)
let worst_fall = vecmin(falling * fall_margin + 1000 * (1 - falling))
let phase_margin_deg = first_margin
if worst_fall < phase_margin_deg
  let phase_margin_deg = worst_fall
end

* every -180 degree crossing above fu
let turns = floor((loop_phase + 180) / 360)
let turns_from = turns[0, points - 2]
let turns_to = turns[1, points - 1]
let crossing = abs(turns_to - turns_from) gt 0.5
let after = loop_freq[1, points - 1] gt unity
let phase_from = loop_phase[0, points - 2]
let phase_to = loop_phase[1, points - 1]
let db_from = loop_db[0, points - 2]
let db_to = loop_db[1, points - 1]
let boundary = 360 * ((turns_to gt turns_from) * turns_to + (turns_to le turns_from) * turns_from) - 180
let span = phase_to - phase_from + (crossing eq 0)
let db_at = db_from + (boundary - phase_from) / span * (db_to - db_from)
let counted = crossing * after
let crossings = mean(counted) * length(counted)

echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "unity_falls = $&falls"
echo "phase_margin_deg = $&phase_margin_deg"

* A loop whose phase has turned upwards past fu (a right-half-plane pole) has no crossing to
* read. The gain margin is then left out, so its row fails while the others are still judged.
if crossings = 0
  echo "measure_note: the phase never reaches -180 degrees above fu, so no gain margin"
else
  let worst_db = vecmax(counted * db_at - 1000 * (1 - counted))
  let gain_margin_db = -worst_db
  echo "gain_margin_db = $&gain_margin_db"
end
.endc
