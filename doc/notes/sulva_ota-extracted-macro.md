# sulva_ota: the macro bench does not settle on the extracted core

With the drawn core in the models configuration (extracted, capacitance only), the macro bench never settled: at typical LINE was still outside 1 mV at the end of each wake window and after every kick (wake_us printed as 30 us, kicks_met 0), and the same held at slow_cold, fast_hot and ss, 1.32 V, -20 C. The same deck with `--schematic` gave a warm wake of 0.368 us and 10 of 10 kicks at typical. The loop bench on the extracted core was normal (96.2 dB, 3.12 MHz, 77.9 degrees at typical), so the failure is in the transient, not in the small-signal loop.

**Cause.** Not found yet. The extraction puts 211 fF on n1 and 89 fF on n2 against the 5 fF estimates of the schematic, with 20 fF from REL to n1 and 9 fF from RELB to n2, and the hold network's dummies were sized on the schematic's charge balance. A hand run of the macro deck on the extracted core outside signoff did not start the co-simulated sequencer (no wake at all), so it showed nothing, and the cause was not traced further.

**For now.** The models configuration simulates the schematic of sulva_ota with its estimated wire loads, and the drawn core is judged in its own analog configuration (DRC, LVS, and the loop rows on the extracted core). The item stands on the pending list under layout.
