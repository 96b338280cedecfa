# sulva_ota: the first wake rings for microseconds, and READY can rise on the ring

The first wake after power-up starts with LINE, n1, n2, both compensation capacitors and the held bias lines at or near 0 V. At slow_cold LINE overshoots to about 1.0 V, and the amplifier then rang at 6.5 to 7 MHz for up to 3 us before it came within 1 mV. READY comes from the settle detector, which does not follow the short excursions of the ring, so in some mismatch samples it rose before LINE was valid.

The first_wake bench shows it: VDD ramps over 1 us with PD high, PD falls 1 us later, and the row first_wake_swing holds the peak-to-peak swing of LINE 3 to 4 us after the release to 1 mV over 30 mismatch samples at slow_cold. On the amplifier as it stood (`signoff sim signoff/sulva.toml first_wake --corner slow_cold --samples 30`, extracted core) sample 22 swung 1.46 mV in that window and took 3.01 us to come within 1 mV, and the READY margins of the 30 samples ran from 102 to 656 ns. A hand run of the same deck over 120 other seeds (1001 to 1120, read by a short script outside the project) gave READY early in three of them, by 74, 395 and 36 ns, and first wakes of up to 3.05 us. None of these samples locked into a cycle that never decays.

## Cause

In sample 22 and in seed 1003 the ring has the same shape in every cycle. On its rising half n2 follows d2 up to 0.88 to 1.0 V, fbl rises to 0.6 to 0.7 V and the top segment of M2 turns off, so the Cc1 current into fbl is limited to the 3 uA of that side. On its falling half d2 runs down to 0.1 V while n2 stops at 0.60 V. n2 is joined to d2 only through the PMOS pair MH2 and MH2D, whose gates sit at VSS, and at slow_cold one of them (4u/0.13u) measures 5.8 kOhm with its source at 0.6 V, 37 kOhm at 0.5 V and 770 kOhm at 0.4 V. The operating n2 is only 90 mV above the point where the pair stops. So on every falling half the Cc1 inner loop is cut, n1 keeps integrating, and d2 must come back up by half a volt before n2 moves again. That dead time keeps the ring going.

How the ring starts is a second, smaller part. On the first wake the held bias lines are charged from 0 V by their reference legs after rel_bias, and VBN reaches its value about 0.8 us later, while out_en and rel_amp follow rel_bias within 100 ns. The stages run starved while LINE slews from 0 V, which is where the overshoot comes from.

## Attempts

Hand runs of the first-wake deck at slow_cold with the extracted netlist edited, seeds 1001 and 1003 (READY early in both as built). The time is from the release to LINE within 1 mV for good.

| Change | Seed 1001 | Seed 1003 |
|---|---|---|
| as built | 2.87 us, READY 74 ns early | 3.05 us, READY 395 ns early |
| MH2 and MH2D 16 um wide | 2.42 us, margin 210 ns | 2.50 us, margin 254 ns |
| MH2 and MH2D replaced by 1.5 kOhm resistors (a diagnostic, it cannot hold n2) | 1.70 us, margin 711 ns | 1.80 us, margin 691 ns |
| an NMOS stack (4u/0.13u twice) beside the PMOS stack, its mid node held at VDD in power-down | 1.78 us, margin 690 ns | 1.91 us, margin 520 ns |

The bias lines charged before the legs close (the lines step lengthened to 120 cycles in a copy of the RTL, sample 22) still left a ring of 1.4 us after rel_amp, so the sequence alone does not mend it and was not changed. The note on the extracted macro had tried an NMOS stack beside MH2 once before, on the earlier layout with 8.9 dB of gain margin, where it shortened the cold wake only from 4.6 to 4.1 us.

The NMOS stack with its d2 side and a PMOS tie on out_en, and no dummy, gave no early READY over the 120 seeds, first wakes of 1.50 to 2.10 us, and READY margins from 389 ns up. In the macro bench it raised the warm-wake excursion from 3.97 to 4.84 mV at slow_cold and from 3.62 to 4.84 mV at ss, 1.32 V, -20 C, because the NMOS channel charge at rel_amp adds to that of MH2, and MH2X took back only the PMOS share. A half-size NMOS dummy on n2, driven from RELB, brought it back to 3.48 and 3.28 mV in the same hand runs.

## Fix

The NMOS stack MH2ND and MH2N now runs beside MH2D and MH2. Each NMOS conducts where the PMOS beside it stops, so n2 follows d2 over its whole swing. Its mid node hn is held near VDD in power-down by MH2NT (an NMOS from VDD, gate on OUTENB), so MH2N and MH2ND are off with a negative Vgs, and MH2ND and MH2NT switch with out_en like MH2D and MH2T, so hn is filled from d2 a cycle before MH2N closes. MH2NX (2u, gate on RELB) is the dummy. The four devices sit in the NMOS row of the other hold switches, and hn takes 8.6 fF of wiring.

## Runs

On the drawn and extracted core with the fix (`make lvs`, then the benches):

| Run | Before | After |
|---|---|---|
| first_wake, 30 samples at slow_cold: LINE swing 3 to 4 us after the release | up to 1.46 mV (sample 22) | at most 0.002 mV |
| the same, READY margin | 102 to 656 ns | 512 to 827 ns |
| the same, first wake | 1.75 to 3.01 us | 1.46 to 2.06 us |
| hand run over seeds 1001 to 1120: READY early | 3 of 120 | 0 of 120, least margin 298 ns |
| the same, slowest first wake | 3.05 us | 2.17 us |
