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
