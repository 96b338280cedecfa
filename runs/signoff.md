# SULVA sign-off table

Written by `signoff run signoff/sulva.toml` in the clean-clone CI run of commit 4b49a30 (schematic of every block, estimated wire loads); the verdict was SIGNOFF OPEN with 26 of 35 spec items passed, and `signoff run signoff/sulva_ota.toml` on the drawn core ended SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC open-loop gain, extracted core | at least 70 | 89.633 | dB | fast_hot | 89.633 | 100.42 | met on the schematic |
| Phase margin as a unity-gain follower into 100 pF, extracted core | at least 60 | 69.132 | deg | fast_hot | 69.132 | 80.722 | met on the schematic |
| Wake-up from PD release after 20 us of power-down to within 1 mV of final, whole macro | at most 2 | 0.414 | us | slow_cold | 0.366 | 0.414 | met on the schematic |
| Recovery from a discharged 2 pF kick to within 1 mV, extracted core | at most 300 | 188 | ns | slow_cold | 129 | 188 | met on the schematic |
| Input offset sigma, untrimmed | at most 3 | 2.4574 | mV | typical, sigma of 30 samples | 2.4574 | 2.4574 | met on the schematic |
| Power-down supply current, whole macro with its clock running | at most 1 | 0.55054 | uA | fast_hot | 0.55054 | 0.55054 | met on the schematic |
| Active power, whole macro with its sequencer as gates | at most 800 | 278.05 | uW | typical | 278.05 | 278.05 | met on the schematic |
| Kicks after which READY is high and the line is back within 1 mV before the next one, of 10 | at least 10 | 10 | kicks | typical | 10 | 10 | met on the schematic |
| Kicks after which READY is high and the line is back within 1 mV before the next one, of 10, every corner | at least 10 | 10 | kicks | typical | 10 | 10 | met on the schematic |
| Beta-multiplier start-up to 95% of its final current, worse of a supply ramp and a PD release | at most 2 | 1.9984 | us | typical | 0.91858 | 1.9984 | met on the schematic |
| Real-number model against transistors on wake-up time, with parameters from the same corner's block runs | at most 15 |  | % |  |  |  | not measured |
| Failures of the self-checking wake-sequencer bench around the model | at most 0 |  | failures |  |  |  | not measured |
| Sequencer outputs still unknown after reset, in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| Worst setup slack of the routed sequencer at 50 MHz, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Violations left by the router in the routed sequencer | at most 0 |  | violations |  |  |  | not measured |
| Wake-up within 1 us | at most 1 | 0.414 | us | slow_cold | 0.366 | 0.414 | met on the schematic (stretch) |
| Line noise at 100 kHz, schematic .noise | at most 50 | 36.276 | nV/rtHz | fast_hot | 34.236 | 36.276 | met on the schematic (stretch) |
| READY rises no earlier than LINE enters final +- 1 mV, both wakes of the macro bench | at least 0 | 1256 | ns | slow_cold | 1256 | 1886 | met on the schematic |
| Least Vds - Vdsat of the amplifier devices that must stay saturated, operating point | at least 0 | -77.722 | mV | fast_hot | -77.722 | -43.728 | missed on the schematic |
| Supply current of the sequencer's gate netlist in power-down with its clock running | at most 0.3 | 0.13592 | uA | fast_hot | 0.13592 | 0.13592 | met on the schematic |
| LINE against the 0.75 V tap 2 to 2.5 us after the warm wake of the standby bench, with the sequencer as transistors | at most 1 |  | mV |  |  |  | not measured |
| How far LINE leaves the band between its value at PD fall and its final value during the warm wake | at most 5 | 11.916 | mV | typical | 8.992 | 11.916 | missed on the schematic |
| n1 against its operating value just before rel_amp on the warm wake, after the output legs have closed | at most 5 | 4.1814 | mV | fast_hot | 1.1769 | 4.1814 | met on the schematic |
| Doublet of the Cc1 branch over the unity-gain frequency, from AC injections at the operating point | at least 1 | 1.4853 | fu | fast_hot | 1.4853 | 1.5231 | met on the schematic |
| Doublet of the Cc2 branch over the unity-gain frequency, from AC injections at the operating point | at least 1 | 1.1175 | fu | slow_cold | 1.1175 | 1.2971 | met on the schematic |
| READY rises no earlier than LINE enters final +- 1 mV on the first wake after a power-up with PD low | at least 0 | 1258 | ns | slow_cold | 1258 | 1633 | met on the schematic |
| Upper edge of the settle detector's window, LINE against TAP | at least 10, at most 40 | 33.08 | mV | fast_hot | 20.59 | 33.08 | met on the schematic |
| Lower edge of the settle detector's window, LINE against TAP | at least -40, at most -10 | -31.853 | mV | fast_hot | -31.853 | -21.832 | met on the schematic |
| Settle detector's answer to a 5 mV overdrive, slowest edge | at most 100 | 54.688 | ns | slow_cold | 49.669 | 54.688 | met on the schematic |
| Supply current of the settle detector while it is on | at most 10 | 7.2318 | uA | fast_hot | 3.3505 | 7.2318 | met on the schematic |
| Phase margin as a unity-gain follower into 100 pF at ff, 1.08 V, 85 C | at least 60 | 67.993 | deg | fast_hot vdd=1.08 | 67.993 | 67.993 | met on the schematic |
| DC open-loop gain at ff, 1.08 V, 85 C | at least 70 | 74.275 | dB | fast_hot vdd=1.08 | 74.275 | 74.275 | met on the schematic |
| DC open-loop gain at ss, 1.08 V, 85 C | at least 70 | 77.177 | dB | slow_cold temp=85 | 77.177 | 77.177 | met on the schematic |
| Warm wake to within 1 mV at ss, 1.32 V, -20 C | at most 2 | 0.402 | us | slow_cold vdd=1.32 | 0.402 | 0.402 | met on the schematic |
| READY no earlier than LINE within 1 mV, both wakes, at ss, 1.32 V, -20 C | at least 0 | 1071 | ns | slow_cold vdd=1.32 | 1071 | 1071 | met on the schematic |
| Bias start-up at ss, 1.32 V, -20 C | at most 2 | 0.78109 | us | slow_cold vdd=1.32 | 0.78109 | 0.78109 | met on the schematic |
