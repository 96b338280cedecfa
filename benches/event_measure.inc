* Held-node steps of the warm wake in the macro bench, shared with the test decks in tests/cases
* wake_measure.inc linearizes onto a new plot, so this file is included ahead of it.
* Needs the vectors pd, out_en and rel_amp, and held_n1 and held_n2 set from the two held nodes.
* The warm wake is the last PD fall, its power-down entry the last PD rise, and its out_en and
* rel_amp the last rising edges. Every figure is in mV against the value held just before the
* power-down entry, which is the operating value of the settled amplifier. The rel_amp figure
* skips the first 2 ns after the edge, where the hold switches and their dummies switch a fraction
* of a nanosecond apart and LINE cannot follow.

.control
let found_pd = 0
let found_pd = length(v(pd))
let found_out = 0
let found_out = length(v(out_en))
let found_rel = 0
let found_rel = length(v(rel_amp))
let found_n1 = 0
let found_n1 = length(held_n1)
let found_n2 = 0
let found_n2 = length(held_n2)
if found_pd = 0 | found_out = 0 | found_rel = 0 | found_n1 = 0 | found_n2 = 0
  echo "measure_error: a trace is missing (pd, out_en, rel_amp, held_n1, held_n2)"
  quit 1
end
let half = vecmax(v(pd)) / 2
if half lt 0.3
  echo "measure_error: pd never rises to a logic level"
  quit 1
end

* edges of the warm wake
let t_entry = -1
let t_wake = -1
let t_out = -1
let t_rel = -1
meas tran t_entry when v(pd)=$&half rise=last
meas tran t_wake when v(pd)=$&half fall=last
meas tran t_out when v(out_en)=$&half rise=last
meas tran t_rel when v(rel_amp)=$&half rise=last
if t_entry lt 0 | t_wake lt 0 | t_out lt 0 | t_rel lt 0
  echo "measure_error: an edge of the warm wake is missing"
  quit 1
end
if t_entry ge t_wake | t_wake ge t_out | t_out ge t_rel
  echo "measure_error: the edges of the warm wake are out of order"
  quit 1
end
if t_entry lt 300n | (t_wake - t_entry) lt 1.1u
  echo "measure_error: too little time before or after the power-down entry"
  quit 1
end

* sample times
let t_held_from = t_entry - 300n
let t_held_to = t_entry - 10n
let t_in = t_entry + 1u
let t_end = t_out - 2n
let t_post = t_rel - 2n
let t_settle = t_rel + 2n
let t_after = t_rel + 500n

* each held node
let n1_op = -1e30
let n1_in = -1e30
let n1_end = -1e30
let n1_post = -1e30
let n1_high = -1e30
let n1_low = -1e30
meas tran n1_op avg held_n1 from=$&t_held_from to=$&t_held_to
meas tran n1_in find held_n1 at=$&t_in
meas tran n1_end find held_n1 at=$&t_end
meas tran n1_post find held_n1 at=$&t_post
meas tran n1_high max held_n1 from=$&t_settle to=$&t_after
meas tran n1_low min held_n1 from=$&t_settle to=$&t_after
let ran = (n1_op gt -1e29) & (n1_in gt -1e29) & (n1_end gt -1e29)
let ran = ran & (n1_post gt -1e29) & (n1_high gt -1e29) & (n1_low gt -1e29)
if ran = 0
  echo "measure_error: a measure of held_n1 did not run"
  quit 1
end
let n1_pd_mv = (n1_in - n1_op) / 1m
let n1_drift_mv = (n1_end - n1_in) / 1m
let n1_outen_mv = (n1_post - n1_op) / 1m
let n1_outen_step_mv = (n1_post - n1_end) / 1m
let n1_outen_abs_mv = abs(n1_outen_mv)
let n1_rel_mv = (n1_high - n1_op) / 1m
if (n1_op - n1_low) gt (n1_high - n1_op)
  let n1_rel_mv = (n1_low - n1_op) / 1m
end

let n2_op = -1e30
let n2_in = -1e30
let n2_end = -1e30
let n2_post = -1e30
let n2_high = -1e30
let n2_low = -1e30
meas tran n2_op avg held_n2 from=$&t_held_from to=$&t_held_to
meas tran n2_in find held_n2 at=$&t_in
meas tran n2_end find held_n2 at=$&t_end
meas tran n2_post find held_n2 at=$&t_post
meas tran n2_high max held_n2 from=$&t_settle to=$&t_after
meas tran n2_low min held_n2 from=$&t_settle to=$&t_after
let ran = (n2_op gt -1e29) & (n2_in gt -1e29) & (n2_end gt -1e29)
let ran = ran & (n2_post gt -1e29) & (n2_high gt -1e29) & (n2_low gt -1e29)
if ran = 0
  echo "measure_error: a measure of held_n2 did not run"
  quit 1
end
let n2_pd_mv = (n2_in - n2_op) / 1m
let n2_drift_mv = (n2_end - n2_in) / 1m
let n2_outen_mv = (n2_post - n2_op) / 1m
let n2_outen_step_mv = (n2_post - n2_end) / 1m
let n2_rel_mv = (n2_high - n2_op) / 1m
if (n2_op - n2_low) gt (n2_high - n2_op)
  let n2_rel_mv = (n2_low - n2_op) / 1m
end

echo "n1_pd_mv = $&n1_pd_mv"
echo "n2_pd_mv = $&n2_pd_mv"
echo "n1_drift_mv = $&n1_drift_mv"
echo "n2_drift_mv = $&n2_drift_mv"
echo "n1_outen_mv = $&n1_outen_mv"
echo "n2_outen_mv = $&n2_outen_mv"
echo "n1_outen_abs_mv = $&n1_outen_abs_mv"
echo "n1_outen_step_mv = $&n1_outen_step_mv"
echo "n2_outen_step_mv = $&n2_outen_step_mv"
echo "n1_rel_mv = $&n1_rel_mv"
echo "n2_rel_mv = $&n2_rel_mv"
.endc
