# sulva_seq: standby testbench stops at the header

With the first header (w=8u l=0.13u ng=4, four sg13g2_decap_8 cells on vdds) the standby testbench
stopped with "timestep too small, trouble with node tap" at fast_hot, 1.3127 us into the run, and at
typical at 2.107 us, with ``tran 1n`` as well as with coarser steps. A hand run of the fast_hot deck that
printed vdds, TAP, EN_BIAS and BIAS_OK showed vdds at 1.318 V and TAP steady, with BIAS_OK rising
through 0.75 V at the last point. The same deck passed that point with the header replaced by 1 Ohm,
with the settle detector still in place, and it failed the same way with the detector removed, with
``.options rshunt=1e13`` and with ``gmin=1e-11``.

**Fix.** The header is w=4u l=0.13u ng=2 and vdds has no decap cells. The fast_hot deck then ran
past the failing point. The cause inside ngspice was not found, so the fix is a workaround and the
standby testbench must be watched for the same failure when the netlist changes.
