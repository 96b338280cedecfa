SULVA loop bench on the drawn core: unity-gain follower into 102 pF, loop broken at the inverting input
* The bias block and the settle detector stay schematics here; they are judged in the models configuration.
.include ../build/layout/sulva_bias_sub.spice
.include ../build/layout/sulva_settle_sub.spice
.include ../spice/sulva_core.spice
.include ../benches/awake.inc

* loop break: closed at DC, opened above a fraction of a hertz
lbreak line sense 1e9
cinject sense inject 1
vinject inject 0 dc 0 ac 1

xcore vdd 0 tap line sense en_bias rel_bias out_en rel_amp por_n bias_ok en_settle settled sulva_core

.control
set num_threads=1
ac dec 40 1 1g
let loop_gain = -v(line) / v(sense)
let loop_db = db(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi
let dc_gain_db = loop_db[0]
meas ac unity when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity
let ugf_mhz = unity / 1meg
* A loop that has turned past -360 degrees reads as a positive phase, so it is folded back first.
let phase_folded = phase_at_unity - 360 * ceil(phase_at_unity / 360)
let phase_margin_deg = 180 + phase_folded
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
