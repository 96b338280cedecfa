# SULVA build, benches and checks

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec

CONFIG := signoff/sulva.toml
PASSIVES := crossings/passives.toml
CORNERS := typical,slow_cold,fast_hot
BENCHES := loop offset noise headroom doublet startup settle macro macro_pdlow first_wake standby seqleak
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
export TMPDIR := /tmp

LEAVES := build/xschem/sulva_ota.spice build/xschem/sulva_bias.spice build/xschem/sulva_settle.spice
SEQ := build/seq/sulva_seq.v build/seq/sulva_seq.spice build/seq/sulva_seq.vvp
DRAWN := build/layout/sulva_ota.gds build/layout/sulva_bias_sub.spice build/layout/sulva_settle_sub.spice

.PHONY: all build sim corners crossings mc long_sleep model seq flow pdsweep test check signoff clean layout lvs pex rules picture schematics venv datasheet offset_schematic
all: build

build: $(LEAVES) $(SEQ) $(DRAWN)

# leaf schematics, drawn by their scripts and netlisted by xschem
xschem/%.sch: xschem/gen_%.tcl xschem/draw.tcl
	tclsh $<

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $<
	test -s $@

# sequencer: gates, SPICE and the RTL for co-simulation
# The gate netlist comes from write_spice, and the header around it from a
# hand-written subcircuit.
build/seq/sulva_seq.v build/seq/sulva_seq_gates.spice &: rtl/sulva_seq.sv syn/sulva_seq.tcl
	mkdir -p build/seq
	yosys -q -l build/seq/yosys.log -c syn/sulva_seq.tcl

build/seq/sulva_seq.spice: build/seq/sulva_seq_gates.spice syn/sulva_seq_header.spice
	cat $^ > $@

# Icarus rejects the kit's specify blocks, so they are dropped from a copy of the cells.
build/seq/sg13g2_stdcell_functional.v:
	mkdir -p build/seq
	sed -e '/^\s*specify/,/^\s*endspecify/d' -e '/^\s*wire\s\+delayed_/d' -e 's/delayed_//g' $(STDCELL)/verilog/sg13g2_stdcell.v > $@

build/seq/sulva_seq.vvp: rtl/sulva_seq.sv build/seq/sg13g2_stdcell_functional.v
	iverilog -g2012 -s sulva_seq -o $@ rtl/sulva_seq.sv build/seq/sg13g2_stdcell_functional.v $(STDCELL)/verilog/sg13g2_udp.v

# drawn amplifier core
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
RUN_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
OTA_GDS := build/layout/sulva_ota.gds

layout: $(OTA_GDS)

$(OTA_GDS): layout/sulva_ota.tcl layout/pcells.py
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sulva_ota.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s $@ || (grep -i error build/layout/magic.log; false)

# Magic exits 0 after an error in its script, so the GDS is removed first and
# its absence is the failure.

# the undrawn leaves as subcircuits, for the loop bench on the drawn core
build/layout/%_sub.spice: build/xschem/%.spice
	mkdir -p build/layout
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

# KLayout DRC on one thread, then the match and extraction through signoff
lvs: $(DRAWN)
	rm -rf build/layout/drc
	python3 $(RUN_DRC) --path=$(OTA_GDS) --topcell=sulva_ota --run_dir=build/layout/drc \
		--mp=1 --density_thr=1 --no_density > build/layout/drc.log 2>&1 || true
	grep 'Number of DRC errors' build/layout/drc.log
	grep -q 'No DRC violations' build/layout/drc.log
	signoff extract signoff/sulva_ota.toml sulva_ota

# capacitance-only extraction, then the loop bench on it at the three corners
pex: lvs
	awk '/^C/ {total += $$4} END {printf "sulva_ota wiring capacitance = %.1f fF\n", total * 1e15}' build/extracted/sulva_ota.spice
	signoff sim signoff/sulva_ota.toml loop --corner $(CORNERS) 2>&1 | tee build/layout/pex_loop.log

# picture for the layout note, committed with its generator
picture: $(OTA_GDS)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=$(OTA_GDS) \
		-rd png=doc/sulva_ota_layout.png -r layout/png.py

# pictures of the leaf schematics, committed with their scripts
SCHEMATIC_PNG := doc/sulva_ota_schematic.png doc/sulva_bias_schematic.png doc/sulva_settle_schematic.png
VENV_STAMP := build/venv/installed

# picture size and drawing area of each schematic
VIEW_sulva_ota := 2400 1530 -520 -850 2450 1000
VIEW_sulva_bias := 2400 1460 -520 -850 2350 850
VIEW_sulva_settle := 2400 950 -520 -850 2450 300

schematics: $(SCHEMATIC_PNG)

doc/%_schematic.png: xschem/%.sch $(VENV_STAMP)
	mkdir -p build/doc $(HOME)/.xschem
	rm -f build/doc/$*.svg
	xschem -n -x -q --tcl 'set undo_type memory; set dark_colorscheme 0' --rcfile $(XSCHEMRC) -o build/doc \
		--command 'xschem print svg build/doc/$*.svg $(VIEW_$*)' $< > build/doc/$*.log 2>&1
	rsvg-convert -w 1800 -b white build/doc/$*.svg -o build/doc/$*.png
	build/venv/bin/python -c 'import sys; from PIL import Image; Image.open(sys.argv[1]).convert("RGB").quantize(16).save(sys.argv[2], optimize=True)' \
		build/doc/$*.png $@

# Python with matplotlib for the datasheet plots, from PyPI
$(VENV_STAMP): tools/requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r tools/requirements.txt
	touch $@

venv: $(VENV_STAMP)

# datasheet from the last sign-off run and the offset on the schematic; RUN, DRAWN_RUN, WAVES and
# OFFSET_RUN name other run folders
RUN ?= build/signoff/sulva
DRAWN_RUN ?= build/signoff/sulva_ota
WAVES ?= $(RUN)
OFFSET_RUN ?= build/offset_schematic

datasheet: $(VENV_STAMP) $(SCHEMATIC_PNG)
	tclsh tools/datasheet.tcl $(RUN) $(DRAWN_RUN) $(WAVES) $(OFFSET_RUN)

# untrimmed offset on the schematic, the specification's condition for that row, over more samples
# than the row's 30, because its limit is close
OFFSET_SAMPLES := 1000
OFFSET_SIM := signoff sim $(CONFIG) offset --corner typical --samples $(OFFSET_SAMPLES) --schematic

offset_schematic: build
	mkdir -p $(dir $(OFFSET_RUN))
	printf 'commit %s\ncommand %s\n' "$$(git describe --always --dirty)" "$(OFFSET_SIM)" > $(OFFSET_RUN).made_by.txt
	$(OFFSET_SIM) --out $(OFFSET_RUN)

# own measure of LU.b and the wide-metal spacing: its tests, then the drawn core
rules: $(OTA_GDS)
	$(PYTHON_EXE) tests/run_rules.py
	$(PYTHON_EXE) layout/rules.py $(OTA_GDS)

# main job: the macro bench as transistors at typical
sim: build
	signoff sim $(CONFIG) macro --corner typical | tee build/sim.log

# every bench at every corner, and the mismatch run, recorded with failures
corners: build
	mkdir -p runs
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNERS) --samples 0 2>&1 | tee runs/corners.log

# crossings of the specification's ranges, and the passives against the transistors
crossings: build
	mkdir -p runs
	{ status=0; \
	  signoff sim $(CONFIG) loop headroom --corner fast_hot --at vdd=1.08 --samples 0 || status=1; \
	  signoff sim $(CONFIG) loop headroom --corner slow_cold --at temp=85 --samples 0 || status=1; \
	  signoff sim $(CONFIG) macro startup --corner slow_cold --at vdd=1.32 --samples 0 || status=1; \
	  signoff sim $(PASSIVES) loop startup settle macro --samples 0 || status=1; \
	  exit $$status; } 2>&1 | tee runs/crossings.log

# fixed-seed mismatch: offset at typical, wake and loop at slow_cold, every sample recorded
mc: build
	mkdir -p runs
	{ status=0; \
	  signoff sim $(CONFIG) offset --corner typical --samples 30 --out build/mc/offset || status=1; \
	  signoff sim $(CONFIG) macro loop --corner slow_cold --samples 10 --out build/mc/slow_cold || status=1; \
	  tclsh tools/samples.tcl build/mc/offset/spec offset.offset_mv || status=1; \
	  tclsh tools/samples.tcl build/mc/slow_cold/spec macro.wake_us macro.ready_margin_ns \
	    macro.ready_margin_cold_ns macro.excursion_warm_mv macro.kick_ns loop.dc_gain_db loop.phase_margin_deg || status=1; \
	  exit $$status; } 2>&1 | tee runs/mc.log

# one wake after 1 ms of power-down at fast_hot, transistors, recorded outside CI
long_sleep: build
	mkdir -p runs
	signoff sim crossings/long_sleep.toml long_sleep --corner fast_hot --out build/long_sleep 2>&1 | tee runs/long_sleep.log

# real-number model: fit and agreement at the three corners, with the 1 ms sleep, recorded
# signoff prints the first figures of each corner, so every corner's whole list follows.
model: build
	mkdir -p runs
	{ status=0; \
	  signoff sim $(CONFIG) model --corner $(CORNERS) --samples 0 -j 2 --out build/model || status=1; \
	  for corner in $$(echo $(CORNERS) | tr , " "); do \
	    echo "== $$corner"; cat build/model/spec/model/$$corner/command.log || status=1; \
	  done; \
	  exit $$status; } 2>&1 | tee runs/model.log

# own tests: measures, the own layout rules, the model fit and the sequencer
test: build rules
	tclsh tests/run_measure.tcl
	tclsh tests/run_model.tcl
	tclsh tests/model/run.tcl
	tclsh tests/run_samples.tcl
	tclsh tests/run_headroom.tcl
	tclsh tests/run_settle.tcl
	tclsh tests/seq/run.tcl rtl gate

# sequencer: its bench (model and own tests), then the OpenROAD flow under build/flow
seq: build
	tclsh tests/seq/bench.tcl
	tclsh flow/run.tcl

flow: build
	tclsh flow/run.tcl

# PD widths from 0.1 to 40 ns at both CLK phases on the gate netlist, recorded outside CI
pdsweep: build
	mkdir -p runs
	{ status=0; \
	  signoff sim benches/pdsweep.toml pdsweep_high --corner typical --out build/pdsweep/high > build/pdsweep_high.log 2>&1 & high=$$!; \
	  signoff sim benches/pdsweep.toml pdsweep_low --corner typical --out build/pdsweep/low > build/pdsweep_low.log 2>&1 || status=1; \
	  wait $$high || status=1; \
	  for phase in high low; do \
	    echo "== PD pulses in the $$phase half of CLK"; \
	    grep -h '^pulse\|_wakes =\|pulses =\|Total analysis time' build/pdsweep/$$phase/spec/pdsweep_$$phase/typical/run.log || status=1; \
	    grep -q '^partial_wakes = 0$$' build/pdsweep/$$phase/spec/pdsweep_$$phase/typical/run.log || status=1; \
	  done; \
	  echo "pdsweep status $$status"; exit $$status; } 2>&1 | tee runs/pdsweep.log

check: test signoff

# the whole sign-off: every bench at every corner, then the drawn core
# The commit and command of each run are written beside its folder for the datasheet, ahead of
# the run, because signoff empties the folder when it starts.
signoff: build
	mkdir -p build/signoff
	printf 'commit %s\ncommand %s\n' "$$(git describe --always --dirty)" "signoff run $(CONFIG)" > build/signoff/sulva.made_by.txt
	signoff run $(CONFIG)
	printf 'commit %s\ncommand %s\n' "$$(git describe --always --dirty)" "signoff run signoff/sulva_ota.toml" > build/signoff/sulva_ota.made_by.txt
	signoff run signoff/sulva_ota.toml

clean:
	rm -rf build
