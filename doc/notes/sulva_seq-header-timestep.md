# sulva_seq: standby testbench stops as BIAS_OK rises behind the header

With the header on the sequencer (w=8u l=0.13u ng=4, four sg13g2_decap_8 cells on vdds) the standby
testbench stopped with "timestep too small, trouble with node tap" at 1.3127 us at fast_hot and at
2.107 us at typical, with ``tran 1n`` as well as with coarser steps. A hand run of the fast_hot deck that
printed vdds, TAP, EN_BIAS and BIAS_OK showed vdds at 1.318 V and TAP steady, with BIAS_OK rising
through 0.75 V at the last point. BIAS_OK comes from a small inverter in sulva_bias, which also drives
the start-up leg, and it went straight to the first synchroniser flop, which sits on vdds.

Hand runs of the same deck at fast_hot:

| Change | Result |
|---|---|
| header replaced by 1 Ohm | past 1.3127 us (stopped by hand at 1.47 us) |
| settle detector removed | stopped at 1.3127 us |
| ``.options rshunt=1e13``, or ``gmin=1e-11`` | stopped at 1.3127 us |
| header w=4u, no decap cells | stopped at 5.2067 us, as BIAS_OK rose on the warm wake; vdds drooped to 1.078 V at clock edges |
| header w=4u, no decap cells, ``method=trap`` | stopped at 1.3121 us |
| w=8u header with decap cells, a kit buffer on VDD between BIAS_OK and the flop | past 1.3127 us (stopped by hand at 1.33 us) |

**Attempt with buffers.** BIAS_OK and SETTLED now each pass an always-on kit buffer (u_aon_bias_buf,
u_aon_settle_buf) before their synchronisers. With them the standby testbench at typical
(``signoff sim signoff/sulva.toml standby --corner typical``) still stopped the same way at 5.2886 us,
0.29 us into the warm wake.

At fast_hot the same netlist ran through (``signoff sim signoff/sulva.toml standby --corner
fast_hot``): pd_current_ua = 0.475, active_uw = 436, READY at 7.651 us, 1819 CPU seconds.

**Not fixed.** The standby testbench still stops at typical, so active_power and awake_line have no
figure there. The netlist without the header (syn/v2spice.tcl without ``-header``) leaks 0.790 uA in the
seqleak testbench at fast_hot, which would put the whole macro over 1 uA, so the header stays in.
The cause inside the simulation was not isolated.

In the clean-clone CI run of the merged macro (the redesigned amplifier, its estimated wire loads and this header) the standby testbench ran through at typical (active_uw = 278.0, line_awake_error_mv = 0.069) and at fast_hot (pd_current_ua = 0.551), and stopped at slow_cold with 'timestep too small' at node tap, 1.34 us into the run. The awake_line row stays on the pending list for slow_cold.

