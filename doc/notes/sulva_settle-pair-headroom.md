# sulva_settle: comparator pair out of saturation at slow_cold

The first cut of the detector had PMOS mirror loads of w=2u l=4u. In the settle testbench at slow_cold
(schematic, `signoff sim signoff/sulva.toml settle --corner slow_cold`) the upper comparator never
tripped on the ramps and the lower one tripped at LINE = TAP + 3.8 mV. Node voltages read from a hand
run of the same deck showed the mirror diode at 0.41 to 0.45 V and the common source of the pair at
0.40 V, so the pair had about 50 mV of Vds. The narrow long PMOS needed a Vsg of 0.63 V at 1.08 V and
-20 C.

**Fix.** The mirror loads are w=6u l=2u ng=2, in weak inversion with a lower Vsg. The same testbench then
gave thresholds of +19.3 and -15.6 mV with a 7:4 pair, and +23.2 and -19.3 mV once the pair ratio was
made 2:1. The mismatch of the wider load, referred to the input, is about 0.6 mV a device (kit
mismatch parameters, hand estimate), inside the 2 mV budget.
