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

## First fix

The loop bench now prints the gain margin as the loop gain at every -180 degree crossing above fu, at its worst, and the loop bench on the drawn core does the same. Both configurations hold it to at least 6 dB, so a loop like this one fails its own row even where the phase margin reads well. It also reads the phase margin at every fall through 0 dB and prints the number of falls (unity_falls), because with Rc1 at 60 um the loop gain rose back over 0 dB near 12 MHz with its phase turned upwards (a right-half-plane pair), where no -180 degree crossing exists and the first fall still read 89 degrees. The known-answer cases measure_loop_rhp_pair and measure_loop_notch_first cover both orders.

## Compensation sized on the extracted core

The rule of the design note puts Rc1 at 20.3 kOhm. The rule assumes that the poles of the stage-1 mirror and of the hold stack lie far above the doublets, and on the extracted core they do not, so every Rc1 near the rule's value leaves the inner-loop pair near or over 0 dB. We sized Rc1, Cc1 and Cc2 again by hand runs of the drawn loop deck (a copy of the signoff run folder with the compensation devices of the extracted netlist edited, 1.5 s a run), judging the least gain and phase margin over typical, slow_cold, fast_hot and ff, 1.08 V, and then the doublet bench on the schematic.

| Rc1 (rppd 0.5 um wide) | Cc1 | Cc2 | Least gain margin | Least phase margin | Result |
|---|---|---|---|---|---|
| 39.2 um (rule, 20.3 kOhm) | 27 um | 55 um | -11.5 dB | 70.3 deg | inner pair over 0 dB |
| 60 um and 90 um | 27 um | 55 um | none printed | | the loop rises over 0 dB again near 12 MHz |
| 5 um | 27 um | 58 um | 7.6 dB | 62.1 deg | |
| 2.5 um (1.3 kOhm) | 27 um | 60 um | 8.7 dB | 62.9 deg | Cc2 doublet 0.83 fu at slow_cold |
| 2.5 um | 35 um | 55 um | 8.2 dB | 59.7 deg | phase margin missed at ff, 1.08 V |
| 2.5 um | 31 um | 57 um | 8.6 dB | 61.1 deg | schematic phase margin 59.3 deg at fast_hot |
| 2.5 um | 33 um | 60 um | 8.4 dB | 64.8 deg | kept, Cc2 doublet 1.07 fu at slow_cold |

A larger Cc2 buys phase margin, and a larger Cc1 lowers fu under the Cc2 doublet (fu no longer follows gm1/(2 pi f Cc2) once Rc1 is small). Rc2 went from 4.4 um to 1 um for the same reason. The capacitors were then drawn 46 um wide (Cc1 46 x 23.7 um, Cc2 46 x 78.3 um, Cnr 46 x 28.2 um), so that the capacitor column is no taller than the rows beside it and the core stays under its area goal (26,796 um2 with the square capacitors).

## Warm-wake excursion on the extracted core

With these sizes and sulva_ota's layout key in the models configuration the macro bench settled, but the warm-wake excursion read 18.3 mV at typical against 2.0 mV for the same sizes on the schematic. We reproduced it with a short copy of the macro deck (5 us of power-down, stopped 2 us after the warm wake, about 2 CPU minutes) and removed the extracted capacitors of one net at a time.

| Change to the extracted core (short deck, typical) | Excursion |
|---|---|
| none | 18.6 mV |
| capacitors on REL and RELB removed | 13.9 mV |
| capacitors on n1 removed | 13.7 mV |
| capacitors on n2 removed | 16.4 mV |
| capacitors on the stage-1 nodes removed | 10.5 mV |
| capacitors on h2 removed | 3.5 mV |

h2 is the middle node of the MH2 stack. It is tied to VSS in power-down and joined to n2 and d2 when the holds close, and it carried 56 fF of wiring (11.9 fF to n2, 11.3 fF to d2, 8.3 fF to ENABLE), because MH2T sits in an NMOS row and the net needs a riser. Its swing coupled into n2 at power-down entry and its charge was taken from n2 and d2 at rel_amp.

| Attempt | Excursion (short deck, typical) |
|---|---|
| h2's tracks next to the rail and a held bias line (track_first in the layout script) | 9.8 mV |
| MH2 and MH2D moved to the ends of their rows | 14.7 mV (REL now beside n2) |
| tracks as in the first attempt, MH2D and MH2T switched by OUTENB, so h2 is filled from d2 at out_en, a cycle before MH2 closes | 2.9 mV |

The third was kept, with the control lines (ENABLE, OUTEN, OUTENB, REL, RELB) at the top of each channel (track_last), away from the held nodes. The schematic with the same change reads 2.4 mV in the short deck. MH2X was then sized again for MH2 alone at rel_amp (2 um, 4.0 mV at slow_cold in the short deck against 4.5 mV at 3.5 um).

## Cold wake at slow_cold on the extracted core

The macro bench at slow_cold then met the excursion but missed ready_margin by 2375 ns. LINE rang at about 8 MHz with 40 mV peak to peak for 4 us after the cold wake, inside the settle window, with d2 swinging from 0.17 to 0.85 V. The small-signal loop had 8.9 dB of gain margin there. We ran the first 8 us of the macro deck at slow_cold with single changes.

| Change (cold wake, slow_cold) | LINE within 1 mV after PD fall |
|---|---|
| none | 4.6 us, READY 2.4 us early |
| MH2 and MH2D 12 um | not within 1 mV by the end of the run (5 us) |
| MH2 and MH2D 24 um | 3.2 us |
| an NMOS beside MH2D (1 um or 2 um), gate on OUTEN | not within 1 mV by the end of the run |
| an NMOS stack beside the whole MH2 stack, 4 um or 2 um, its middle tied to VDD until out_en | 4.1 us, not within 1 mV by the end of the run |
| Rc1 at 1 um | 3.2 us |
| MH2 and MH2D replaced by linear 3 kOhm resistors | 2.1 us |
| capacitors on g1 removed (loop gain margin 15.4 dB) | 1.9 us |
| capacitors on d2 and g2 removed | 1.8 us |

The ring is a large-signal cycle of the Cc1 inner loop, which the PMOS hold stack sustains when d2 swings low, and more small-signal margin removes it. The stage-1 mirror gate g1 carried 128 fF of wiring, most of it on its long tracks to the riser bank. g1, d1, fbl and fbr now rise next to their own devices (local_risers in the layout script), and g2 and d2 no longer share neighbouring tracks. That took g1 to 51 fF and d1 to 49 fF, and the drawn loop's gain margin to 13.2 dB at slow_cold.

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
