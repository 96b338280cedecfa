* PD width sweep body, included by the decks of each CLK phase

.param vdd_level = {vdd}
vsupply vdd 0 {vdd}

* ideal flags, POR_N high throughout
vpor por_n 0 {vdd}
vbias_ok bias_ok 0 {vdd}
vsettled settled 0 {vdd}

* CLK, 50 MHz through 50 Ohm, 0.5 ns edges, high from 10.5 to 20 ns of each period
vclk clk_source 0 pulse(0 {vdd} 10n 0.5n 0.5n 9.5n 20n)
rclk clk_source clk 50

* PD through 50 Ohm with 20 ps edges: high until 100 ns, then one pulse every 1.3 us from 1.4 us
.param first = {1.4u + phase}
.param spacing = 1.3u
.param w0 = 0.1n
.param w1 = 0.2n
.param w2 = 0.3n
.param w3 = 0.5n
.param w4 = 1n
.param w5 = 2n
.param w6 = 5n
.param w7 = 10n
.param w8 = 20n
.param w9 = 40n
vpd pd_source 0 pwl(0 {vdd} 100n {vdd} 100.02n 0
+ {first} 0 {first + 20p} {vdd} {first + 20p + w0} {vdd} {first + 40p + w0} 0
+ {first + spacing} 0 {first + spacing + 20p} {vdd} {first + spacing + 20p + w1} {vdd} {first + spacing + 40p + w1} 0
+ {first + 2 * spacing} 0 {first + 2 * spacing + 20p} {vdd} {first + 2 * spacing + 20p + w2} {vdd} {first + 2 * spacing + 40p + w2} 0
+ {first + 3 * spacing} 0 {first + 3 * spacing + 20p} {vdd} {first + 3 * spacing + 20p + w3} {vdd} {first + 3 * spacing + 40p + w3} 0
+ {first + 4 * spacing} 0 {first + 4 * spacing + 20p} {vdd} {first + 4 * spacing + 20p + w4} {vdd} {first + 4 * spacing + 40p + w4} 0
+ {first + 5 * spacing} 0 {first + 5 * spacing + 20p} {vdd} {first + 5 * spacing + 20p + w5} {vdd} {first + 5 * spacing + 40p + w5} 0
+ {first + 6 * spacing} 0 {first + 6 * spacing + 20p} {vdd} {first + 6 * spacing + 20p + w6} {vdd} {first + 6 * spacing + 40p + w6} 0
+ {first + 7 * spacing} 0 {first + 7 * spacing + 20p} {vdd} {first + 7 * spacing + 20p + w7} {vdd} {first + 7 * spacing + 40p + w7} 0
+ {first + 8 * spacing} 0 {first + 8 * spacing + 20p} {vdd} {first + 8 * spacing + 20p + w8} {vdd} {first + 8 * spacing + 40p + w8} 0
+ {first + 9 * spacing} 0 {first + 9 * spacing + 20p} {vdd} {first + 9 * spacing + 20p + w9} {vdd} {first + 9 * spacing + 40p + w9} 0)
rpd pd_source pd 50

xseq vdd 0 clk pd por_n bias_ok settled en_bias rel_bias out_en en_settle rel_amp ready sulva_seq
cen_bias en_bias 0 10f
crel_bias rel_bias 0 10f
cout_en out_en 0 10f
cen_settle en_settle 0 10f
crel_amp rel_amp 0 10f
cready ready 0 10f

.control
set num_threads=1
save v(en_bias) v(rel_bias) v(out_en) v(en_settle) v(rel_amp) v(ready) v(xseq.xgates.hold) v(vdd)
tran 1n 14.4u
write pdsweep.raw v(en_bias) v(rel_bias) v(out_en) v(en_settle) v(rel_amp) v(ready) v(xseq.xgates.hold) v(vdd)

* each pulse gives no change or a full wake
compose widths values 0.1 0.2 0.3 0.5 1 2 5 10 20 40
let supply = v(vdd)[0]
let high = 0.75 * supply
let low = 0.15 * supply
let half = 0.5 * supply
let unchanged = 0
let full = 0
let partial = 0
let k = 0
while k < 10
  let t0 = 1.4u + phase + k * 1.3u
  let t_before = t0 - 2n
  let t_low = t0 + 300n
  let t_end = t0 + 1.28u
  let ready_before = -1
  let ready_end = -1
  meas tran ready_before find v(ready) at=$&t_before
  meas tran ready_end find v(ready) at=$&t_end
  let lowest = supply
  let highest_low = 0
  foreach node en_bias rel_bias out_en en_settle rel_amp ready
    let floor_$node = -1
    meas tran floor_$node min v($node) from=$&t0 to=$&t_low
    if floor_$node lt lowest
      let lowest = floor_$node
    end
    if floor_$node gt highest_low
      let highest_low = floor_$node
    end
  end
  let rise_en_bias = -1
  let rise_rel_bias = -1
  let rise_out_en = -1
  let rise_en_settle = -1
  let rise_rel_amp = -1
  let rise_ready = -1
  let hold_rise = -1
  let hold_fall = -1
  meas tran hold_rise when v(xseq.xgates.hold)=$&half rise=1 from=$&t_before to=$&t_low
  meas tran hold_fall when v(xseq.xgates.hold)=$&half fall=1 from=$&t0 to=$&t_end
  if highest_low lt low
    foreach node en_bias rel_bias out_en en_settle rel_amp ready
      meas tran rise_$node when v($node)=$&half rise=1 from=$&t0 to=$&t_end
    end
  end
  let width = widths[k]
  let latch_ns = (hold_fall - hold_rise) / 1n
  let ready_after_us = (rise_ready - t0) / 1u
  if ready_before gt high and lowest gt high and ready_end gt high
    let unchanged = unchanged + 1
    echo "pulse $&width ns: no change"
  else
    let ordered = (rise_en_bias gt t0) * (rise_rel_bias gt rise_en_bias) * (rise_out_en gt rise_rel_bias)
    let ordered = ordered * (rise_rel_amp gt rise_out_en) * (rise_ready gt rise_rel_amp)
    let ordered = ordered * (abs(rise_en_settle - rise_rel_bias) lt 5n) * (ready_before gt high) * (ready_end gt high)
    if highest_low lt low and ordered gt 0 and hold_rise gt 0 and hold_fall gt hold_rise
      let full = full + 1
      echo "pulse $&width ns: full wake, latch held $&latch_ns ns, READY $&ready_after_us us after the pulse"
    else
      let partial = partial + 1
      echo "pulse $&width ns: PARTIAL, outputs between $&lowest and $&highest_low V, READY $&ready_before then $&ready_end V"
    end
  end
  let k = k + 1
end
let pulses = unchanged + full + partial
echo "pulses = $&pulses"
echo "unchanged_pulses = $&unchanged"
echo "full_wakes = $&full"
echo "partial_wakes = $&partial"
rusage time
.endc
