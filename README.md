# SULVA

SULVA is a duty-cycled reference buffer hard macro on IHP SG13G2 for the column ADCs of an image sensor. It copies a 0.75 V reference tap with up to 20 kOhm of source impedance onto the ADC reference line, which carries 100 pF of wiring and decoupling. Between row readouts it sleeps. In power-down the output legs open, so the line keeps its own charge, and the amplifier's internal nodes and bias lines are held, so a wake from a line and held nodes set by an earlier wake is a short small-signal event. The first wake after power-up starts from a discharged line and held nodes and takes up to 2.06 us at slow_cold over 30 mismatch samples (first_wake bench), which is more than 2 us. The macro runs from 1.08 to 1.32 V over -20 to 85 C on sg13_lv devices only.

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
| PD | logic input | VDD | power-down, active high, asynchronous to CLK, held high until VDD is within 1.08 to 1.32 V |
| CLK | logic input | VDD | 50 MHz, free-running while awake; stopped inside the macro in power-down |
| READY | logic output | VDD | rises once LINE has settled within 1 mV after a wake and stays high until PD or a loss of bias; kicks do not drop it. On the first wake after power-up at slow_cold it rose at least 512 ns after LINE was valid in each of 30 mismatch samples |

## Results

The sign-off table of the last clean-clone CI run is runs/signoff.md, written from the report of `signoff run signoff/sulva.toml` in that run (commit db8f0f2: every bench at typical, slow_cold and fast_hot and at the crossing rows, with the amplifier core simulated from its extracted layout, capacitance only, and the other blocks from their schematics). The main figures from it are below, as the worst corner and the range over the corners. The model rows come from the real-number model in Icarus, fitted at each corner, and the sequencer rows from its Icarus benches and its routed gates. The drawn core is also judged apart by `signoff run signoff/sulva_ota.toml`. The datasheet, doc/datasheet.md, is written from the same run. Corners: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C), fast_hot (ff, 1.32 V, 85 C). A limit marked "stretch" gates nothing.

| Figure (bench) | Limit | Worst (corner) | Range over the corners | Status |
|---|---|---|---|---|
| DC gain (loop) | at least 70 dB | 90.0 dB (fast_hot) | 90.0 to 100.5 dB | met |
| Phase margin (loop) | at least 60 deg | 64.4 deg (fast_hot) | 64.4 to 77.6 deg | met |
| Gain margin (loop, project row) | at least 6 dB | 12.8 dB (slow_cold) | 12.8 to 15.1 dB | met |
| Phase margin and gain at ff, 1.08 V, 85 C (loop) | 60 deg, 70 dB | 64.3 deg, 74.3 dB | | met |
| Gain at ss, 1.08 V, 85 C (loop) | at least 70 dB | 77.2 dB | | met |
| Warm wake from a line and held nodes set by an earlier wake, PD fall to LINE within 1 mV (macro) | at most 2 us, stretch 1 us | 0.453 us (slow_cold) | 0.414 to 0.453 us | met, stretch met |
| Warm wake at ss, 1.32 V, -20 C (macro) | at most 2 us | 0.440 us | | met |
| Kick recovery (macro) | at most 300 ns | 226 ns (slow_cold) | 156 to 226 ns | met |
| Kicks met (macro) | 10 of 10 | 10 | | met |
| READY margin, cold and warm wakes (macro) | at least 0 ns | 635 ns (slow_cold) | 635 to 820 ns | met |
| READY margin after a 2 us power-up ramp with PD low and the tap held at 0.75 V (macro_pdlow) | at least 0 ns | 192 ns (fast_hot) | 192 to 641 ns | met |
| LINE's peak-to-peak swing 3 to 4 us after the first PD release from power-up, 30 mismatch samples at slow_cold (first_wake, project row) | at most 1 mV | 0.002 mV (sample 22) | 0.0001 to 0.002 mV | met |
| READY margin on that first wake, 30 mismatch samples at slow_cold (first_wake, project row) | at least 0 ns | 512 ns (sample 22) | 512 to 827 ns | met |
| LINE excursion on the warm wake (macro, project row) | at most 5 mV | 3.9 mV (fast_hot) | 2.1 to 3.9 mV | met |
| n1 at out_en (macro, project row) | at most 5 mV | 2.7 mV (slow_cold) | 0.9 to 2.7 mV | met |
| Doublets over fu, Cc1 and Cc2 (doublet, project rows) | above 1.0 | 2.43 and 1.06 (slow_cold) | | met |
| Least saturation margin (headroom, project row) | at least 0 mV | -77.7 mV (fast_hot) | -77.7 to -43.7 mV | missed by the stage-2 tail (pending) |
| Offset sigma at typical, schematic mismatch (offset) | at most 3 mV | 2.90 mV over 1,000 samples on the schematic (`make offset_schematic`), close to the limit | | met |
| Line noise at 100 kHz (noise) | at most 50 nV/rtHz, stretch | 36.3 (fast_hot) | 34.2 to 36.3 | met |
| Bias start-up (startup) | at most 2 us | 1.10 us (slow_cold) | 0.61 to 1.10 us | met |
| Settle window edges (settle) | 10 to 40 mV each side | +33.1 / -31.9 mV (fast_hot) | | met |
| Settle delay, 5 mV overdrive (settle) | at most 100 ns | 54.7 ns (slow_cold) | | met |
| Sequencer share of the power-down current (seqleak) | at most 0.3 uA | 0.235 uA | | met |
| Power-down current at fast_hot (standby) | at most 1 uA | 0.651 uA | | met |
| Active power at typical (standby) | at most 800 uW | 274 uW | | met |
| LINE against the tap when awake (standby) | at most 1 mV | no figure at slow_cold | 0.069 mV (typical), 0.145 mV (fast_hot) | the bench stops at slow_cold (pending) |
| Model against transistors on the warm wake time (model) | at most 15% | 3.75% (slow_cold) | 0.0 to 3.75% | met |
| READY margin after 1 ms of power-down (model, project row) | at least 0 ns | 873 ns (fast_hot) | | met |
| Sequencer bench failures and unknowns after reset (seq) | 0 and 0 | 0 and 0 | | met |
| Routed sequencer: setup and hold slack, router violations (flow) | at least 0 ns, 0 | 18.27 ns, 0.124 ns, 0 | | met |

The planted faults (two circuit slips, one of which moves fu, a parameter of the model, and one logic slip) are each caught in that run, and the layout fault of the drawn core in its own configuration. On the drawn core (signoff/sulva_ota.toml): DRC and LVS pass, the area is 22,925 um2 against its 25,000 um2 goal, and the extracted loop reads at least 12.8 dB of gain margin and 64.3 degrees of phase margin over the corners and at ff, 1.08 V. The compensation was sized on the extracted core, and Rc1 and Rc2 depart from the cancellation rule for that reason (design note of sulva_ota, section On the drawn core).

A wake after 1 ms of power-down at fast_hot was run once on transistors (`make long_sleep`, runs/long_sleep.log): LINE drifts up by 373 mV through the leakage of the open output legs, so that wake is no longer a small-signal event, but it completes in 0.632 us and READY rises 899 ns after LINE is valid. The model reads 438 mV and 873 ns for the same case (design note of the model, section Long sleep). The other recorded runs outside CI are runs/model.log (`make model`), runs/pdsweep.log (`make pdsweep`, every PD pulse from 0.1 to 40 ns in both CLK halves gives either nothing or a full wake, at typical), runs/mc.log (`make mc`: 10 mismatch samples of the macro and the loop at slow_cold on the extracted core, the offset over 30; the least READY margin of the samples is 531 ns and the slowest warm wake 0.483 us), runs/crossings.log (`make crossings` on the extracted core: every row is met at the crossings and with the passives against the transistors except headroom, which reads -93.7 mV at ff, 1.08 V, 85 C and -74.4 mV at ss, 1.08 V, 85 C; the passives runs give warm wakes of 0.435 and 0.473 us and READY margins of 816 and 697 ns), and runs/corners.log (`make corners`, every bench at the three corners on the nominal models; there the standby bench ran out of its 40 minutes at typical and fast_hot, because the run shared the machine with the mismatch run, and stopped at slow_cold as it does in CI, so its figures are those of the CI run).

What is still open is listed with its reason in signoff/pending, which CI prints: the headroom row (the stage-2 tail, three attempts recorded in doc/notes), the awake line at slow_cold (the standby bench stops with 'timestep too small' there, attempts in the note on the header time step), and the standby bench's CPU time of about 45 minutes a corner against the 6 minutes that the plan allows (design review C11).

## Getting started

Two commands set up a fresh machine and run the work. The main job runs the macro bench as transistors at typical, with the extracted amplifier core (about 6 minutes). It exits non-zero if a row of that bench is missed at typical:

    make sim

The tests are the own measurement tests, the own layout-rule measure, the sequencer's Icarus tests and the whole sign-off. CI (.ci/run) installs the distribution packages that it uses (make, Tcl, patch, Python, librsvg2-bin for rsvg-convert), puts matplotlib from PyPI into a virtual environment under build/venv (`make venv`), and calls this same command:

    make check

After a sign-off run, the datasheet doc/datasheet.md and its plots are written from that run's folders (build/signoff/sulva and build/signoff/sulva_ota by default, or others given as RUN, DRAWN_RUN and WAVES), with the offset row from the 1,000 schematic samples of `make offset_schematic` (build/offset_schematic, or OFFSET_RUN). The command fails if a section of a run is missing:

    make datasheet

The project needs the tools of the chip machine on its PATH, which no package provides: ngspice 45 with XSPICE and d_cosim, xschem, Yosys, Icarus Verilog, Magic, KLayout, and `signoff`, the project's sign-off command, with the IHP SG13G2 kit under PDK_ROOT and a Python with the klayout module in PYTHON_EXE. CI stops with a message that names any of them that is missing. The clone must sit beside the folder shared/ of the project (../shared), whose locked files `signoff` compares with the copies in signoff/.

`signoff run signoff/sulva.toml` runs every bench at the typical, slow_cold and fast_hot corners and at the crossing rows, and holds each figure to the specification. `signoff run signoff/sulva_ota.toml` checks the drawn amplifier core (KLayout DRC, netgen LVS, the loop on the extracted core). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints. The project is not signed off: `.ci/run` on a clean clone of commit db8f0f2 ends SIGNOFF OPEN for sulva, with every failed item on the pending list, and SIGNOFF PASS for the drawn core sulva_ota. That run took about 48 minutes on 8 cores, most of it in the standby bench (1,762 to 2,761 CPU seconds a corner), and ended with 37 of the 39 items of the spec check passed.

Other targets: `make corners` runs every bench at the three corners, `make crossings` the crossing points and the passives against the transistors (crossings/passives.toml), and `make mc` the mismatch runs (offset at typical over 30 samples, macro and loop at slow_cold over 10), each writing its log under runs/. `make layout lvs pex rules` draws the core, checks it and runs the own LU.b and wide-metal measure. `make schematics` writes the pictures of the three leaf schematics into doc/. `make model` fits the real-number model at the three corners and compares its wake with the transistors (runs/model.log), `make seq` runs the seq bench and the OpenROAD flow of the sequencer, `make pdsweep` sweeps PD pulses of 0.1 to 40 ns over the sequencer's gate netlist as transistors (runs/pdsweep.log, about an hour of CPU for each CLK phase), `make long_sleep` runs one wake after 1 ms of power-down at fast_hot on transistors (runs/long_sleep.log), and `make offset_schematic` the offset bench at typical over 1,000 mismatch samples on the schematic (about 22 CPU minutes). `make test` runs the own tests alone.

## Layout of the project

| Path | Contents |
|---|---|
| xschem/ | leaf schematics sulva_ota, sulva_bias and sulva_settle with their symbols, and the scripts that draw them by signal flow |
| layout/ | the Magic script that draws sulva_ota, the kit passives through KLayout, the own rule measure |
| spice/ | hand-written levels above: sulva_core (leaves and control-line drivers) and sulva (core and sequencer gates) |
| rtl/, syn/ | the sequencer in SystemVerilog, and its Yosys script, which writes the gate netlist for Icarus and, through write_spice, for ngspice, with the hand-written header wrapper |
| model/ | the timed real-number model of the macro (amplifier, bias, settle detector), which runs the sequencer RTL itself |
| flow/ | the stock OpenROAD flow's configuration for the sequencer on sg13g2_stdcell, its constraints and hooks, and the script of the flow bench |
| benches/ | ngspice decks, one per analysis, and the shared measure and fixture includes |
| tests/ | known-answer tests of the own measures and of the model fit (inputs in tests/cases), the sequencer's Icarus tests and the seq bench, the self-checking testbench around the model (tests/model) and the planted faults (tests/faults) |
| tools/ | the model bench and its fit, the per-sample collector of the mismatch runs, and the datasheet generator with its plots |
| crossings/ | the configurations of the runs outside CI: the passives against the transistors, and the 1 ms sleep on transistors |
| runs/ | logs of the recorded runs |
| signoff/ | the sign-off configurations (sulva.toml, sulva_ota.toml for the drawn core), the locked limits and the pending list |
| doc/ | design notes of each block, the design review table, and doc/notes with each design failure |
