# SULVA sign-off table

Written by `signoff run signoff/sulva.toml` in the clean-clone CI run of commit db8f0f2 (amplifier core extracted from its layout, capacitance only, the other blocks from their schematics, the model rows from the real-number model in Icarus, the sequencer rows from its Icarus benches and the routed gates). The verdict was SIGNOFF OPEN with 37 of 39 spec items passed, both failed items on the pending list, and 3 of 3 planted faults caught. `signoff run signoff/sulva_ota.toml` on the drawn core gave SIGNOFF PASS (area 22,925 um2, its layout fault caught). The table is the one that signoff writes, copied unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC open-loop gain, extracted core | at least 70 | 90.011 | dB | fast_hot | 90.011 | 100.47 | met on the schematic |
| Phase margin as a unity-gain follower into 100 pF, extracted core | at least 60 | 64.374 | deg | fast_hot | 64.374 | 77.632 | met on the schematic |
| Wake-up from PD release after 20 us of power-down to within 1 mV of final, whole macro | at most 2 | 0.453 | us | slow_cold | 0.414 | 0.453 | met on the schematic |
| Recovery from a discharged 2 pF kick to within 1 mV, extracted core | at most 300 | 226 | ns | slow_cold | 156 | 226 | met on the schematic |
| Input offset sigma, untrimmed | at most 3 | 2.3463 | mV | typical, sigma of 30 samples | 2.3463 | 2.3463 | met on the schematic |
| Power-down supply current, whole macro with its clock running | at most 1 | 0.65066 | uA | fast_hot | 0.65066 | 0.65066 | met on the schematic |
| Active power, whole macro with its sequencer as gates | at most 800 | 273.5 | uW | typical | 273.5 | 273.5 | met on the schematic |
| Kicks after which READY is high and the line is back within 1 mV before the next one, of 10 | at least 10 | 10 | kicks | typical | 10 | 10 | met on the schematic |
| Kicks after which READY is high and the line is back within 1 mV before the next one, of 10, every corner | at least 10 | 10 | kicks | typical | 10 | 10 | met on the schematic |
| Beta-multiplier start-up to 95% of its final current, worse of a supply ramp and a PD release | at most 2 | 1.1025 | us | slow_cold | 0.61488 | 1.1025 | met on the schematic |
| Real-number model against transistors on wake-up time, with parameters from the same corner's block runs | at most 15 | 3.753 | % | slow_cold | 0 | 3.753 | met on the schematic |
| Failures of the self-checking wake-sequencer bench around the model | at most 0 | 0 | failures | typical | 0 | 0 | met |
| Sequencer outputs still unknown after reset, in Icarus | at most 0 | 0 | outputs | typical | 0 | 0 | met |
| Worst setup slack of the routed sequencer at 50 MHz, slow and fast corners, 5% derate | at least 0 | 18.27 | ns | typical | 18.27 | 18.27 | met |
| Worst hold slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | 0.1238 | ns | typical | 0.1238 | 0.1238 | met |
| Violations left by the router in the routed sequencer | at most 0 | 0 | violations | typical | 0 | 0 | met |
| Wake-up within 1 us | at most 1 | 0.453 | us | slow_cold | 0.414 | 0.453 | met on the schematic (stretch) |
| Line noise at 100 kHz, schematic .noise | at most 50 | 36.282 | nV/rtHz | fast_hot | 34.246 | 36.282 | met on the schematic (stretch) |
| READY rises no earlier than LINE enters final +- 1 mV, both wakes of the macro bench | at least 0 | 635 | ns | slow_cold | 635 | 820 | met on the schematic |
| Least Vds - Vdsat of the amplifier devices that must stay saturated, operating point | at least 0 | -77.724 | mV | fast_hot | -77.724 | -43.728 | missed on the schematic |
| Supply current of the sequencer's gate netlist in power-down with its clock running | at most 0.3 | 0.23498 | uA | fast_hot | 0.23498 | 0.23498 | met on the schematic |
| LINE against the 0.75 V tap 2 to 2.5 us after the warm wake of the standby bench, with the sequencer as transistors | at most 1 |  | mV |  |  |  | not measured |
| How far LINE leaves the band between its value at PD fall and its final value during the warm wake | at most 5 | 3.8949 | mV | fast_hot | 2.0903 | 3.8949 | met on the schematic |
| n1 against its operating value just before rel_amp on the warm wake, after the output legs have closed | at most 5 | 2.6793 | mV | slow_cold | 0.8606 | 2.6793 | met on the schematic |
| Loop gain below 0 dB at every -180 degree crossing above fu, unity-gain follower into 100 pF | at least 6 | 12.844 | dB | slow_cold | 12.844 | 15.12 | met on the schematic |
| Doublet of the Cc1 branch over the unity-gain frequency, from AC injections at the operating point | at least 1 | 2.4274 | fu | slow_cold | 2.4274 | 2.6275 | met on the schematic |
| Doublet of the Cc2 branch over the unity-gain frequency, from AC injections at the operating point | at least 1 | 1.0574 | fu | slow_cold | 1.0574 | 1.2384 | met on the schematic |
| READY rises no earlier than LINE enters final +- 1 mV on the first wake after a 2 us power-up ramp with PD low and the tap held at 0.75 V | at least 0 | 192 | ns | fast_hot | 192 | 641 | met on the schematic |
| Upper edge of the settle detector's window, LINE against TAP | at least 10, at most 40 | 33.08 | mV | fast_hot | 20.59 | 33.08 | met on the schematic |
| Lower edge of the settle detector's window, LINE against TAP | at least -40, at most -10 | -31.853 | mV | fast_hot | -31.853 | -21.832 | met on the schematic |
| Settle detector's answer to a 5 mV overdrive, slowest edge | at most 100 | 54.688 | ns | slow_cold | 49.669 | 54.688 | met on the schematic |
| Supply current of the settle detector while it is on | at most 10 | 7.2318 | uA | fast_hot | 3.3505 | 7.2318 | met on the schematic |
| Peak-to-peak swing of LINE 3 to 4 us after the first PD release from power-up, every mismatch sample | at most 1 | 0.002 | mV | slow_cold sample 22 | 0.0001 | 0.002 | met on the schematic |
| READY rises no earlier than LINE enters final +- 1 mV on the first wake from power-up, every mismatch sample | at least 0 | 512 | ns | slow_cold sample 22 | 512 | 827 | met on the schematic |
| Phase margin as a unity-gain follower into 100 pF at ff, 1.08 V, 85 C | at least 60 | 64.332 | deg | fast_hot vdd=1.08 | 64.332 | 64.332 | met on the schematic |
| DC open-loop gain at ff, 1.08 V, 85 C | at least 70 | 74.345 | dB | fast_hot vdd=1.08 | 74.345 | 74.345 | met on the schematic |
| DC open-loop gain at ss, 1.08 V, 85 C | at least 70 | 77.185 | dB | slow_cold temp=85 | 77.185 | 77.185 | met on the schematic |
| Warm wake to within 1 mV at ss, 1.32 V, -20 C | at most 2 | 0.44 | us | slow_cold vdd=1.32 | 0.44 | 0.44 | met on the schematic |
| READY no earlier than LINE within 1 mV, both wakes, at ss, 1.32 V, -20 C | at least 0 | 824 | ns | slow_cold vdd=1.32 | 824 | 824 | met on the schematic |
| Bias start-up at ss, 1.32 V, -20 C | at most 2 | 0.92158 | us | slow_cold vdd=1.32 | 0.92158 | 0.92158 | met on the schematic |
| READY no earlier than LINE within 1 mV after 1 ms of power-down, real-number model | at least 0 | 873 | ns | fast_hot | 873 | 873 | met on the schematic |
