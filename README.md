# SULVA

SULVA is a duty-cycled reference buffer hard macro on IHP SG13G2 for the column ADCs of an image sensor. It copies a 0.75 V reference tap with up to 20 kOhm of source impedance onto the ADC reference line, which carries 100 pF of wiring and decoupling. Between row readouts it sleeps. In power-down the output legs open, so the line keeps its own charge, and the amplifier's internal nodes and bias lines are held, so a wake is a short small-signal event. The macro runs from 1.08 to 1.32 V over -20 to 85 C on sg13_lv devices only.

The amplifier is a three-stage class-AB op-amp with reverse-nested indirect compensation. Stage 1 is a split-length NMOS pair with a split-length PMOS mirror load, and its low-impedance mid nodes (fbl, fbr) take both compensation currents, Cc1 with Rc1 from the stage-2 output and Cc2 with Rc2 from the line. A beta multiplier with a start-up leg biases it, the tail cascodes are gated, a hold network isolates the held nodes, and a small SystemVerilog sequencer releases the holds in order and raises READY.

```
            +-------------------------------------------------------------+
 TAP ------>| stage 1 --n1--> stage 2 --n2--> stage 3 (class AB) --------+--> LINE
 (0.75 V)   | SL NMOS pair  |  PMOS pair  |   M10 (P, gate on n1)       |   100 pF
            | SL PMOS load  |  NMOS load  |   M11 (N, gate on n2)       |
            |               hold switches     series leg switches       |
            |   fbl <-- Rc1 -- Cc1 -- n2                                |
            |   fbr <-- Rc2 -- Cc2 -- LINE                              |
            | sulva_bias: beta multiplier, start-up, POR, bias_ok,      |
            |             held bias lines --> gated cascode tails       |
            | sulva_settle: LINE against TAP, +-20 mV window            |
 PD, CLK -->| sulva_seq: clock stop gate, wake sequencer --> en_bias,   |
            |            rel_bias, en_settle, out_en, rel_amp           |--> READY
            +-------------------------------------------------------------+
```

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | analog and sequencer supply |
| VSS | ground | 0 V | |
| TAP | analog input | 0.75 V | reference tap, source impedance up to 20 kOhm |
| LINE | analog output | 0.75 V | ADC reference line, 100 pF |
| PD | logic input | VDD | power-down, active high, asynchronous to CLK |
| CLK | logic input | VDD | 50 MHz, free-running while awake; stopped inside the macro in power-down |
| READY | logic output | VDD | rises once LINE has settled within 1 mV after a wake and stays high until PD or a loss of bias; kicks do not drop it |

## Results

The sign-off table of the last clean-clone CI run is runs/signoff.md, written by `signoff run signoff/sulva.toml` (schematic of every block, with estimated wire loads, at typical, slow_cold and fast_hot and at the crossing rows). The main figures from it are below, as the worst corner and the range over the corners. The drawn core is judged apart by `signoff run signoff/sulva_ota.toml`, on the extracted netlist. Nothing is from the model, which is not built yet. Corners: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C), fast_hot (ff, 1.32 V, 85 C). A limit marked "stretch" gates nothing.

| Figure (bench) | Limit | Worst (corner) | Range over the corners | Status |
|---|---|---|---|---|
| DC gain (loop) | at least 70 dB | 89.6 dB (fast_hot) | 89.6 to 100.4 dB | met |
| Phase margin (loop) | at least 60 deg | 69.1 deg (fast_hot) | 69.1 to 80.7 deg | met |
| Phase margin and gain at ff, 1.08 V, 85 C (loop) | 60 deg, 70 dB | 68.0 deg, 74.3 dB | | met |
| Gain at ss, 1.08 V, 85 C (loop) | at least 70 dB | 77.2 dB | | met |
| Warm wake, PD fall to LINE within 1 mV (macro) | at most 2 us, stretch 1 us | 0.414 us (slow_cold) | 0.366 to 0.414 us | met, stretch met |
| Warm wake at ss, 1.32 V, -20 C (macro) | at most 2 us | 0.402 us | | met |
| Kick recovery (macro) | at most 300 ns | 188 ns (slow_cold) | 129 to 188 ns | met |
| Kicks met (macro) | 10 of 10 | 10 | | met |
| READY margin, cold and warm wakes (macro) | at least 0 ns | 1256 ns (slow_cold) | 1256 to 1886 ns | met |
| READY margin after a power-up with PD low (macro_pdlow) | at least 0 ns | 1258 ns (slow_cold) | 1258 to 1633 ns | met |
| LINE excursion on the warm wake (macro, project row) | at most 5 mV | 11.9 mV (typical) | 9.0 to 11.9 mV | missed |
| n1 at out_en (macro, project row) | at most 5 mV | 4.2 mV (fast_hot) | 1.2 to 4.2 mV | met |
| Doublets over fu, Cc1 and Cc2 (doublet, project rows) | above 1.0 | 1.49 and 1.12 | | met |
| Least saturation margin (headroom, project row) | at least 0 mV | -77.7 mV (fast_hot) | -77.7 to -43.7 mV | missed by the stage-2 tail |
| Offset sigma, 30 samples at typical (offset) | at most 3 mV | 2.46 mV | | met |
| Line noise at 100 kHz (noise) | at most 50 nV/rtHz, stretch | 36.3 (fast_hot) | 34.2 to 36.3 | met |
| Bias start-up (startup) | at most 2 us | 1.998 us (typical) | 0.92 to 1.998 us | met, by 2 ns |
| Settle window edges (settle) | 10 to 40 mV each side | +33.1 / -31.9 mV (fast_hot) | | met |
| Settle delay, 5 mV overdrive (settle) | at most 100 ns | 54.7 ns (slow_cold) | | met |
| Power-down current at fast_hot (standby) | at most 1 uA | 0.551 uA | | met |
| Sequencer share of it (seqleak) | at most 0.3 uA | 0.136 uA | | met |
| Active power at typical (standby) | at most 800 uW | 278 uW | | met |
| LINE against the tap when awake (standby) | at most 1 mV | no figure at slow_cold | 0.07 to 0.14 mV | the bench stops at slow_cold |

On the drawn core (extracted, signoff/sulva_ota.toml): DRC and LVS pass, the area is 24,297 um2, and the loop reads 96.2 dB and 77.9 degrees at typical, with at least 60 degrees at every corner and at ff, 1.08 V. Its gain margin is not met (-3.2 dB at typical, -7.1 dB at slow_cold, against 15.4 to 16.8 dB on the schematic), because the extracted wiring lifts the Cc1 inner-loop pole pair over 0 dB near 13 MHz, and the extracted core oscillates at 9.3 MHz in the macro bench. The models configuration therefore still simulates the schematic (see the design-failure note on the extracted macro).

Since that CI run, the loop benches print the gain margin (15.4 to 16.8 dB on the schematic, at least 6 dB required), and the startup bench reads the cold wake from copies of the amplifier tails instead of the open-loop amplifier's supply current, whose drift to the end of the window had set the 1.998 us. It now reads 0.60, 1.08 and 0.61 us at typical, slow_cold and fast_hot (note on the start-up measure). The recorded runs outside CI are runs/mc.log (`make mc`: 10 mismatch samples of the macro and the loop at slow_cold, the offset over 30) and runs/crossings.log (`make crossings`, with the passives against the transistors). What is missed or not built yet is listed with its reason in signoff/pending, which CI prints.

## Getting started

Two commands set up a fresh machine and run the work. The main job runs the macro bench as transistors at typical (about 5 minutes). It exits non-zero while a row of that bench is missed at typical, which in this version is the warm-wake excursion:

    make sim

The tests are the own measurement tests, the own layout-rule measure, the sequencer's Icarus tests and the whole sign-off. CI (.ci/run) installs the distribution packages that it uses (make, Tcl, patch, Python) and calls this same command:

    make check

The project needs the tools of the chip machine on its PATH, which no package provides: ngspice 45 with XSPICE and d_cosim, xschem, Yosys, Icarus Verilog, Magic, KLayout, and `signoff`, the project's sign-off command, with the IHP SG13G2 kit under PDK_ROOT and a Python with the klayout module in PYTHON_EXE. CI stops with a message that names any of them that is missing. The clone must sit beside the folder shared/ of the project (../shared), whose locked files `signoff` compares with the copies in signoff/.

`signoff run signoff/sulva.toml` runs every bench at the typical, slow_cold and fast_hot corners and at the crossing rows, and holds each figure to the specification. `signoff run signoff/sulva_ota.toml` checks the drawn amplifier core (KLayout DRC, netgen LVS, the loop on the extracted core). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints. The project is not signed off: `.ci/run` on a clean clone of this version (commit 4b49a30, about 38 minutes on 8 cores) ends SIGNOFF OPEN for sulva, with 26 of the 35 items of its spec check passed and every failed item on the pending list, and SIGNOFF PASS for the drawn core sulva_ota.

Other targets: `make corners` runs every bench at the three corners, `make crossings` the crossing points and the passives against the transistors (crossings/passives.toml), and `make mc` the mismatch runs (offset at typical over 30 samples, macro and loop at slow_cold over 10), each writing its log under runs/. `make layout lvs pex rules` draws the core, checks it and runs the own LU.b and wide-metal measure. `make test` runs the own tests alone.

## Layout of the project

| Path | Contents |
|---|---|
| xschem/ | leaf schematics sulva_ota, sulva_bias and sulva_settle with their symbols, and the scripts that write them |
| layout/ | the Magic script that draws sulva_ota, the kit passives through KLayout, the own rule measure |
| spice/ | hand-written levels above: sulva_core (leaves and control-line drivers) and sulva (core and sequencer gates) |
| rtl/, syn/ | the sequencer in SystemVerilog, its Yosys script and the gate-to-SPICE script |
| benches/ | ngspice decks, one per analysis, and the shared measure and fixture includes |
| tests/ | known-answer tests of the own measures (inputs in tests/cases), the sequencer's Icarus test and the planted faults (tests/faults) |
| tools/ | the per-sample collector of the mismatch runs |
| crossings/ | the configuration of the passives-against-transistors runs, outside CI |
| runs/ | logs of the recorded runs |
| signoff/ | the sign-off configurations (sulva.toml, sulva_ota.toml for the drawn core), the locked limits and the pending list |
| doc/ | design notes of each block, the design review table, and doc/notes with each design failure |
