# sulva_seq: clock stop gate with CLK behind an internal inverter

The first gate netlist with the power-down latch stopped the clock with one sg13g2_nor2b_1, with
the latch output on A and CLK on the inverted input B_N. The seqleak testbench at fast_hot
(`signoff sim signoff/sulva.toml seqleak --corner fast_hot --out build/dev_seqleak`) read
sequencer_pd_ua = 0.816 against the 0.3 uA row, where the netlist before the latch read 0.136.
vdds sat at 15.7 mV, so the header was off and the cells behind it were not the cause.

**Cause.** B_N of the nor2b passes through an inverter inside the cell, and that inverter runs from
VDD and switches at 50 MHz whatever the latch says. It is the clock-gate current of review finding
R1 back in another cell.

**Fix.** The stop gate is an sg13g2_nand2b_1 with the latch on A_N and CLK on B, which drives
transistor gates only, and an sg13g2_inv_1 behind it makes clock_run, as in the netlist before. The
same seqleak run then read 0.235 uA, with vdds at 15.8 mV. The rise from 0.136 uA comes from the new
always-on cells (the latch, four sg13g2_dlygate4sd3_1, three gates around them, the header driver).
