# sulva_bias: start-up over 2 us at ss, 1.32 V, -20 C

The startup testbench at `--corner slow_cold --at vdd=1.32` gave start_us = 2.228 us (schematic). The
figure is set by the cold wake: 2.228 us until the stage-1 tail current of sulva_ota is within 5%
(cold_n) and 2.099 us for its stage-2 tail (cold_p).

**Attempt 1.** The VBP hold switch was one NMOS (w=1u l=1u) with a gate drive of only Vsg(mp_vbp),
about 0.53 V, and its source near 0.79 V with body effect. It is now a PMOS pair gated by RELB
(mp_hold_vbp1 w=1u l=0.13u next to the leg, mp_hold_vbp2 w=1u l=0.2u next to the line) with an NMOS
in parallel on the leg side and an NMOS tie that pulls the middle node to VSS in power-down, so the
device next to the line is off with its gate above its source by VDD - VBP. A hand run of the cold wake
(same deck, node voltages printed) shows VBP within 0.1% of final 0.8 us after REL, against 1.3 us
with the NMOS, where it also overshot to 0.81 V. start_us stayed at 2.228 us (cold_n) and cold_p
moved from 2.099 to 2.109 us. In the macro testbench at slow_cold the PMOS pair lengthened the warm
wake from 1.995 to 2.086 us (hand runs of the same deck with the detector held off), so the VBP
switch was put back to the single NMOS.

**Cause found.** In the same hand run VBN and VBNC were final 0.8 us after REL, but the cascode gate
node ``cas`` inside sulva_ota, which is fed from VBNC through the PMOS pass switch MGN, sat near 0 V
until 1 us after REL and reached its final value only 2.3 us after it. MGN has a Vsg of VBNC, about
0.46 V, which is below the PMOS threshold at ss and -20 C. The stage-1 tail current follows ``cas``.
MGN belongs to sulva_ota and is not changed here. The stage-2 tail (cold_p) follows VBP within 0.8 us
and then the stage-2 nodes, which settle with the held amplifier.

**Still missed.** start_us = 2.228 us at ss, 1.32 V, -20 C, set by MGN in sulva_ota. The bias lines
themselves are within their final value 0.8 us after REL there.
