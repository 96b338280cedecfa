# Standby testbench: a coarser time step stops the run

The standby testbench runs the whole macro with the sequencer as kit-cell transistors, and every
time step evaluates all of them, so its CPU time follows the number of steps. With ``tran 1n`` the
first whole circuit took about 900 CPU seconds a corner against the 6 minutes that the plan allows.

**Attempt 1.** The step ceiling was raised to 4 ns and then to 2 ns (``tran 4n`` and ``tran 2n``),
with the CLK edges still forcing their own short steps. At fast_hot both stopped with "timestep too
small, trouble with node tap", 10 ns and 110 ns into the cold wake, and at typical the 4 ns run
stopped at 1.93 us. The failure stayed when the settle detector's TAP input was moved to a node of
its own, so it does not come from the detector. With ``tran 1n`` the same deck passes that point, so
the ceiling is back at 1 ns and the CPU row is still missed.
