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

The figures below are from the schematic (kit transistors, estimated wire loads), taken with `signoff sim` one bench at a time after the last change to the circuits, except where a row names the drawn core. The extracted figures come from the drawn core's own configuration (signoff/sulva_ota.toml). Nothing is from the model, which is not built yet. Corners: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C), fast_hot (ff, 1.32 V, 85 C). A limit marked "stretch" gates nothing. The sign-off table of the last clean-clone CI run is runs/signoff.md.

| Figure (bench) | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| DC gain (loop, schematic) | at least 70 dB | 96.1 dB | 100.3 dB | 89.3 dB | met |
| DC gain (loop, extracted core) | at least 70 dB | 96.0 dB | 100.4 dB | 89.7 dB | met |
| Phase margin (loop, schematic) | at least 60 deg | 76.5 deg | 80.9 deg | 69.6 deg | met |
| Phase margin (loop, extracted core) | at least 60 deg | 78.1 deg | 82.0 deg | 71.3 deg | met |
| Phase margin and gain at ff, 1.08 V, 85 C (loop, extracted core) | 60 deg, 70 dB | | | 68.7 deg, 74.3 dB | met |
| Unity-gain frequency (loop, schematic) | project figure | 3.1 MHz | 2.4 MHz | 4.0 MHz | below the plan's 5 MHz |
| Warm wake, PD fall to LINE within 1 mV (macro) | at most 2 us | 0.368 us | 0.413 us | 0.366 us | met, and the 1 us stretch too |
| Warm wake at ss, 1.32 V, -20 C (macro) | at most 2 us | | 0.402 us | | met |
| Kick recovery (macro) | at most 300 ns | 154 ns | 188 ns | 129 ns | met |
| Kicks met (macro) | 10 of 10 | 10 | 10 | 10 | met |
| READY margin, cold and warm wake (macro) | at least 0 ns | 1653 ns | 1255 ns | 1886 ns | met |
| READY margin after a power-up with PD low (macro_pdlow) | at least 0 ns | 1632 ns | 1258 ns | 1331 ns | met |
| LINE excursion on the warm wake (macro) | at most 5 mV | 11.8 mV | 10.0 mV | 8.9 mV | missed |
| Doublets over fu, Cc1 and Cc2 (doublet) | above 1.0 | 1.45, 1.18 | 1.53, 1.13 | 1.50, 1.31 | met |
| Least saturation margin (headroom) | at least 0 mV | -58 mV | -44 mV | -78 mV | missed by the stage-2 tail |
| Bias start-up (startup) | at most 2 us | | 0.96 us | | met; 0.81 us at ss, 1.32 V, -20 C |
| Settle window (settle) | 10 to 40 mV each side | +-26 mV | +20.6/-21.8 mV | +33.1/-31.9 mV | met |
| Settle delay for 5 mV overdrive (settle) | at most 100 ns | 51 ns | 55 ns | 50 ns | met |
| Power-down current (standby) | at most 1 uA at fast_hot | | | 0.475 uA | met |
| Sequencer share of it (seqleak) | at most 0.3 uA at fast_hot | | | 0.136 uA | met |
| Active power (standby) | at most 800 uW at typical | no figure | | 436 uW | the standby bench stops at typical |

The offset sigma (2.85 mV of 3 mV, 30 samples) and the line noise (35.8 nV/rtHz at typical) come from the amplifier's design runs listed in its design note. Every run above is named in the design notes of its block (doc/). What is missed or not built yet is listed with its reason in signoff/pending, which CI prints.

## Getting started

Two commands set up a fresh machine and run the work. The main job runs the macro bench as transistors at typical (about 5 minutes). It exits non-zero while a row of that bench is missed at typical, which in this version is the warm-wake excursion:

    make sim

The tests are the own measurement tests, the own layout-rule measure, the sequencer's Icarus tests and the whole sign-off. CI (.ci/run) installs the distribution packages that it uses (make, Tcl, patch, Python) and calls this same command:

    make check

The project needs the tools of the chip machine on its PATH, which no package provides: ngspice 45 with XSPICE and d_cosim, xschem, Yosys, Icarus Verilog, Magic, KLayout, and `signoff`, the project's sign-off command, with the IHP SG13G2 kit under PDK_ROOT and a Python with the klayout module in PYTHON_EXE. CI stops with a message that names any of them that is missing. The clone must sit beside the folder shared/ of the project (../shared), whose locked files `signoff` compares with the copies in signoff/.

`signoff run signoff/sulva.toml` runs every bench at the typical, slow_cold and fast_hot corners and at the crossing rows, and holds each figure to the specification. `signoff run signoff/sulva_ota.toml` checks the drawn amplifier core (KLayout DRC, netgen LVS, the loop on the extracted core). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints. The project is not signed off.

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
