# Model: a single pole misses the warm wake by 13 % at typical

The first model released the amplifier as one pole at fu from the line's held value, with the
entry step, the leakage, the detector kick and the leg step applied before rel_amp. At typical,
with the parameters of the model bench's fit, its warm wake read 0.341 us against 0.392 us on the
transistors (13.0 %), and without the switching steps 0.271 us, which is rel_amp itself. The
transistor trace of the wake run shows why. LINE is 3.3 mV above final at rel_amp, but it first
falls to 2.4 mV below final 50 ns later and enters the 1 mV band only from below, 121 ns after
rel_amp. The held n1 and n2 are slightly off their operating values when the loop closes, and one
pole that starts above final can never go below it.

**Fix.** The goal of the follower carries a disturbance D exp(-t / tau_held) from each rel_amp,
fitted by least squares to 800 ns of the wake run after rel_amp (held_step_mv, held_ns). The
model bench then gave 0.390 us at typical (0.51 %), 0.424 us at slow_cold (1.40 %) and 0.450 us at
fast_hot (8.96 %), in ``make model``. At fast_hot the term makes the agreement worse than without
it (0.383 us, 7.3 %, hand run of the model with D = 0), because the transistor loop comes back from
its dip faster than one pole can. Both are inside the 15 % limit. A second pole in the model would
follow the dip better; it was not tried.

**Second fix: a separate wake for the fit.** With the held pair fitted to the compared wake, the
agreement showed only that the wake's shape was captured. The wake run now has a warm wake after
10 us of power-down that is fitted, and the macro bench's warm wake after 20 us that is compared,
so every parameter comes from another wake. ``make model`` then gave 2.04 % at typical, 2.79 % at
slow_cold and 0.97 % at fast_hot, at 345 to 379 s of CPU a corner, and with the sequencer's PD latch,
which adds one clock cycle before rel_amp, 0.96, 2.66 and 0.00 % (runs/model.log).

## Third fix: D sized by the largest excursion

After the NMOS stack was added beside the n2 hold stack (failure note on the first-wake ring), `make model` read 4.35, 26.49 and 1.61 % at typical, slow_cold and fast_hot. At slow_cold the least-squares pair came out at -7.6 mV and 47 ns, and the model's LINE dipped to 0.97 mV below final after rel_amp and entered the 1 mV band 23 ns after it (model wake 0.333 us). The transistor wake there rings at about 15 MHz: it dips to 2.58 mV below final 58 ns after rel_amp, comes back to 0.64 mV and dips again to 1.64 mV at 123 ns, which sets its wake at 0.453 us. A least-squares pair averages that ring over 800 ns and leaves one pole's dip close to the band edge, where a small change of the fit moves the model wake by 0.1 us (a hand calculation of the model's recovery on the same trace gave 0.333 us over 800 ns and 0.420 us over 300 ns).

| Fit of the held pair | typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| least squares over 800 ns | 4.35 % | 26.49 % | 1.61 % | `make model` |
| D and tau_held set by the time and size of the largest excursion | 7.97 % | 14.13 % | 13.56 % | `signoff sim signoff/sulva.toml model --corner typical,slow_cold,fast_hot --out build/model_new` |
| D set by the size of the largest excursion, tau_held by least squares | 0.72 % | 3.75 % | 0.00 % | `make model` (runs/model.log) |

Matching the excursion in time as well made the model's dip as deep as the transistor's, but one pole then comes back from it more slowly than the ringing loop does. The third row is kept. For each trial time constant D gives the model the recovery's largest excursion beyond the pole's own decay, and the time constant kept is the one whose shape fits the 800 ns best.
