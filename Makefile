# SULVA build, benches and checks

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec

CONFIG := signoff/sulva.toml
PASSIVES := crossings/passives.toml
CORNERS := typical,slow_cold,fast_hot
BENCHES := loop offset noise headroom doublet startup settle macro macro_pdlow standby seqleak
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
export TMPDIR := /tmp

LEAVES := build/xschem/sulva_ota.spice build/xschem/sulva_bias.spice build/xschem/sulva_settle.spice
SEQ := build/seq/sulva_seq.v build/seq/sulva_seq.spice build/seq/sulva_seq.vvp
DRAWN := build/layout/sulva_ota.gds build/layout/sulva_bias_sub.spice build/layout/sulva_settle_sub.spice

.PHONY: all build sim corners crossings mc test check signoff clean layout lvs pex rules picture seq flow pdsweep
all: build

build: $(LEAVES) $(SEQ) $(DRAWN)

# leaf schematics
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

# own tests: measures, the own layout rules and the sequencer
test: build rules
	tclsh tests/run_measure.tcl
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
signoff: build
	signoff run $(CONFIG)
	signoff run signoff/sulva_ota.toml

clean:
	rm -rf build
