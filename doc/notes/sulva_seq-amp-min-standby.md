# sulva_seq: AMP_MIN of 21 stopped the standby testbench at fast_hot

With the NMOS stack beside the n2 hold stack, the slowest warm wake measured is 0.483 us (``make mc``, mismatch sample 10 at slow_cold), and 30% over it asks for AMP_MIN = 21, two more than the 19 in use. The RTL and the sequencer testbench were set to 21, and the sequencer tests (428 cases on the RTL and the gates), the model testbench and the flow (setup 18.02 ns, hold 0.123 ns, no violation) passed with it.

The standby testbench on the new gate netlist then stopped at fast_hot with 'timestep too small' at 1.72 us on node clk, after 452 s (``signoff sim signoff/sulva.toml standby --corner typical,fast_hot --out build/standby_check``). So the power-down current and the awake line would have had no figure at fast_hot. The same testbench with the gate netlist of AMP_MIN = 19 and the same amplifier ran past that point at fast_hot in ``make corners``, and again for 40 minutes at typical and fast_hot in a run of the same command, where the bench's time-out ended it. The stop is the one that the note on the header time step describes, which moves with small changes of the gate netlist.

**Kept:** AMP_MIN = 19, which keeps READY at least 0.60 us after PD falls, 24% over the slowest warm wake instead of 30%. Every warm wake measured ends on the settle run of 48 cycles, about 1.2 us after PD falls, so the count does not set READY in any run. The standby time step itself was not worked on here.
