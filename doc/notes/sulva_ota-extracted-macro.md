# sulva_ota: the macro bench does not settle on the extracted core

With the drawn core in the models configuration (extracted, capacitance only), the macro bench never settled. At typical LINE was still outside 1 mV at the end of each wake window and after every kick (wake_us printed as 30 us, kicks_met 0), and the same held at slow_cold, fast_hot and ss, 1.32 V, -20 C. The same deck with `--schematic` gave a warm wake of 0.368 us and 10 of 10 kicks at typical. The loop bench on the extracted core read normal figures (96.2 dB, 3.12 MHz, 77.9 degrees at typical).

## Cause

The extracted core oscillates. A hand run of the macro deck from the signoff run folder, with more nodes saved, shows LINE swinging from 0.714 to 0.775 V at 9.3 MHz from the cold wake on, with n1, n2, d1, fbr and TAP moving at the same frequency (n2 from 0.56 to 0.98 V). The schematic in the same deck sits still at 0.7501 V. The mean of LINE over the last 200 ns is 0.7449 V, which looks like a 5 mV offset but is only the average of the swing.

The loop bench missed it because it read the phase at the first 0 dB crossing only. On the extracted core the loop gain falls through 0 dB at 3.1 MHz with 78 degrees of margin, dips to -6 dB at 8 MHz, and then rises again to +3.4 dB at 13 MHz, where the phase passes -180 degrees. This is the lightly damped pole pair of the Cc1 inner loop (stage-1 mirror, n1, stage 2, n2, Cc1 back into fbl). On the schematic it sits near 20 MHz, 15.7 dB below unity. At 12.6 MHz the AC response of the inner nodes (d1, n1, g1, n2) on the extracted core is 14 to 17 dB above that of the schematic, which has no peak there.

| Run (loop bench) | Gain margin typical | slow_cold | fast_hot | ff, 1.08 V, 85 C |
|---|---|---|---|---|
| schematic with estimated wire loads | 15.7 dB | 16.8 dB | 15.6 dB | 15.4 dB |
| extracted core | -3.2 dB | -7.1 dB | 0.7 dB | 6.2 dB |

The wiring capacitance on the inner-loop nodes is what moves the pair. The test was the loop bench on the extracted netlist at typical with groups of its wiring capacitors removed or scaled, one group at a time:

| Change to the extracted wiring | Gain margin |
|---|---|
| none | -3.3 dB |
| every wiring capacitor removed | 15.7 dB |
| capacitors on g1 removed (135 fF, the stage-1 mirror gate) | 5.4 dB |
| capacitors on d1 and g1 removed | 6.2 dB |
| capacitors on d2 and g2 removed | 3.0 dB |
| capacitors on n2 removed | 0.7 dB |
| capacitors on n1 removed (211 fF) | -3.0 dB |
| couplings between stage 1 and stages 2 and 3 removed | 0.0 dB |
| every capacitor on g1, d1, n1, d2, g2, n2, h2, fbl, c1a, c1b halved | 6.4 dB |

No single net or coupling does it, and even halving the wiring of every inner-loop node leaves only 6.4 dB, so a tighter layout alone will not restore the schematic's margin. The compensation has to be sized again with these node capacitances. Rc1 has the most effect of the values tried, but Rc1 at 0.3 of its value still gives only 5.5 dB at slow_cold and costs phase margin (61.8 degrees at fast_hot). Cc1 at 0.7 of its value and MH1 at twice its width each gain 1 to 3 dB. The inner loop closes near f gm2/(2 pi C_n1), so a larger n1 capacitance slows it: 1 pF more on n1 gives 3.3 to 4.2 dB at the three corners, and together with Rc1 at half its value 7.7 to 7.9 dB, but then only 57.7 degrees of phase margin at fast_hot.

The same hand-run macro deck with every wiring capacitor of those inner-loop nodes scaled to 0.3 (gain margin 10 dB in the loop bench) settles: warm wake 0.464 us, cold wake 0.991 us, 10 of 10 kicks with kick_ns 166, final LINE 0.75007 V. So the oscillation is the whole failure, and no offset, floating net or hold-network charge keeps LINE away from final. The warm excursion in that run is 21.6 mV against 11.9 mV on the schematic, and the steps at rel_amp are larger (n2 119 mV against 74 mV, n1 -21.7 mV against 14.2 mV), while n1 at out_en stays small (0.8 mV). We have not traced that further, and the excursion row is open on the schematic already.

These were ruled out on the way:
- The netlist that signoff writes into the run folder has the extracted subcircuit with the schematic's port order, and every net of the schematic is there. The only extra nets are the two rppd bodies, which Magic leaves floating on purpose.
- Device parameters (per-finger ad, as, pd, ps and pre_layout=0): the extracted netlist with every wiring capacitor removed gives the schematic's loop, 15.7 dB and 76.6 degrees.
- The co-simulated sequencer ran in every signoff run: rel_amp rose at 3.27 us and 28.27 us and READY went high, so the loop was closed when it oscillated.
- The operating points agree. Averaged over the swing, n1 sits at 0.694 V against 0.697 V on the schematic.

## Fix

The loop bench now prints the gain margin as the loop gain at every -180 degree crossing above fu, at its worst, and the loop bench on the drawn core does the same. Both configurations hold it to at least 6 dB, so a loop like this one fails its own row even where the phase margin reads well. On the drawn core that row stands on the pending list until the compensation is sized again. The models configuration stays on the schematic of sulva_ota with its estimated wire loads, because the extracted core oscillates in the macro bench.

## Runs

All at typical unless stated, on the current layout (`make layout lvs`):

| Run | Figures |
|---|---|
| `signoff sim signoff/sulva.toml macro` with sulva_ota's layout key | wake_us 30, wake_first_us 50, kick_ns 10000, kicks_met 0, excursion_warm_mv 38.9, final_v 0.7449 |
| the same deck by hand, extracted and schematic | LINE 0.714 to 0.775 V at 9.3 MHz (extracted), 0.7501 V still (schematic, wake 0.368 us, 10 kicks) |
| the same deck by hand, extracted with the inner-loop wiring at 0.3 | wake_us 0.464, wake_first_us 0.991, kick_ns 166, kicks_met 10, excursion_warm_mv 21.6 |
| `signoff sim signoff/sulva_ota.toml loop --corner typical,slow_cold,fast_hot` | table above |
| `signoff sim signoff/sulva.toml loop --corner typical,slow_cold,fast_hot` | table above |
| `signoff sim signoff/sulva.toml startup` with sulva_ota's layout key | start_us 0.636 us |
| `signoff run -j 2 signoff/sulva_ota.toml` | SIGNOFF OPEN, every check passed but drawn_gain_margin (pending) |
