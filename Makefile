PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR := /tmp
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := lna_core bias_dac replica cascode_switch reference knivel_core comparator buffer
NETLISTS := $(CELLS:%=build/spice/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
TYPICAL := tt_027C_1v80
comma := ,

.PHONY: all netlists logic model run check test signoff pending clean
.DELETE_ON_ERROR:

all: netlists logic layout model

# NETLISTS
netlists: $(NETLISTS)

# xschem needs a settings folder in HOME, and memory undo when runs overlap.
build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o build/spice -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# The parent sheet netlists its children, so it is rebuilt when one of them changes.
build/spice/knivel_core.spice: xschem/lna_core.sch xschem/bias_dac.sch xschem/replica.sch xschem/cascode_switch.sch xschem/reference.sch \
  xschem/lna_core.sym xschem/bias_dac.sym xschem/replica.sym xschem/cascode_switch.sym xschem/reference.sym

# LOGIC
# knivel_gain is also synthesised alone, so that small-signal benches can drive the cascode switches from its cells.
LOGIC_TOPS := knivel_sar knivel_gain

logic: $(LOGIC_TOPS:%=build/rtl/%.spice)

build/rtl/knivel_sar.json: rtl/knivel_sar.sv rtl/knivel_gain.sv
build/rtl/knivel_gain.json: rtl/knivel_gain.sv

$(LOGIC_TOPS:%=build/rtl/%.json): build/rtl/%.json: synth/logic.tcl
	mkdir -p build/rtl
	yosys -q -l build/rtl/$*.yosys.log -c synth/logic.tcl -- $*

$(LOGIC_TOPS:%=build/rtl/%.spice): build/rtl/%.spice: build/rtl/%.json synth/write_spice.tcl
	tclsh synth/write_spice.tcl $< $@

# FLOW
# CI runs the flow through its bench, so it stays out of all.
.PHONY: flow

flow:
	flow/run.sh build/flow

# MODEL
model: build/model/knivel.osdi

build/model/knivel.osdi: model/knivel.va
	@mkdir -p build/model
	openvaf $< -o $@

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

layout: build/layout/knivel_core.gds

# Magic stops the script at an error and still exits 0, so the target is removed first and checked after.
build/layout/knivel_core.gds: layout/knivel_core.tcl layout/bias_array.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/knivel_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -f $@ || { tail -20 build/layout/magic.log; exit 1; }

layout-png: build/layout/knivel_core.gds
	$(PYTHON_EXE) doc/layout_png.py $< doc/knivel_core.png

# WHOLE CIRCUIT AT TYPICAL
run: all
	signoff sim signoff/knivel.toml whole --corner $(TYPICAL)

# CROSSINGS
# Runs outside CI at the crossings that the supply and passive ranges allow, recorded in doc/design_notes.rst.
CROSSING_BENCHES := ac sp noise step trim whole

# The crossings where the search picks its highest and lowest code without mismatch, which
# also get the trim bench's mismatch run at their own supply.
HIGHEST_CODE := ss_m20C_1v62_rc_low
LOWEST_CODE := ff_085C_1v98_rc_high
CROSSINGS := build/crossings

.PHONY: crossings
# Every group runs even when one misses a row, because the record keeps failures too.
crossings: all
	@mkdir -p $(CROSSINGS); status=0; \
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --samples 0 --corner ss_m20C_1v62,ss_085C_1v62 \
	  --at vdd=1.98 --out $(CROSSINGS)/ss_1v98 | tee $(CROSSINGS)/ss_1v98.log || status=1; \
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --samples 0 --corner ff_m20C_1v98,ff_085C_1v98 \
	  --at vdd=1.62 --out $(CROSSINGS)/ff_1v62 | tee $(CROSSINGS)/ff_1v62.log || status=1; \
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --samples 0 \
	  --corner ss_m20C_1v62_rc_low,ss_085C_1v62_rc_low,ff_m20C_1v98_rc_high,ff_085C_1v98_rc_high \
	  --out $(CROSSINGS)/passives | tee $(CROSSINGS)/passives.log || status=1; \
	signoff sim benches/crossings.toml full_code --samples 0 --corner ff_m20C_1v98 --schematic \
	  --out $(CROSSINGS)/full_code | tee $(CROSSINGS)/full_code.log || status=1; \
	signoff sim benches/crossings.toml trim --samples 30 --corner $(HIGHEST_CODE) \
	  --out $(CROSSINGS)/highest_code | tee $(CROSSINGS)/highest_code.log || status=1; \
	signoff sim benches/crossings.toml trim --samples 30 --corner $(LOWEST_CODE) --at vdd=1.98 \
	  --out $(CROSSINGS)/lowest_code | tee $(CROSSINGS)/lowest_code.log || status=1; \
	exit $$status

# GAIN MODES OF THE RECORDS
MODES := --at gain1=0,1 --at gain0=0,1 -j 4

# IIP3
# Runs outside CI at typical on the extracted core in every gain mode, and its results are recorded.
.PHONY: iip3
iip3: all
	signoff sim benches/records.toml iip3 --corner $(TYPICAL) --samples 0 $(MODES) --out build/iip3 | tee build/iip3.log

# INPUT COMPRESSION POINT
# Runs outside CI at typical on the extracted core in every gain mode, and its results are recorded.
.PHONY: p1db
p1db: all
	signoff sim benches/records.toml p1db --corner $(TYPICAL) --samples 0 $(MODES) --out build/p1db | tee build/p1db.log

# TONE ENVELOPE THROUGH THE GAIN STEPS
# Runs outside CI at typical on the extracted core, and its result is recorded.
.PHONY: envelope
envelope: all
	signoff sim benches/records.toml envelope --corner $(TYPICAL) --samples 0 --out build/envelope | tee build/envelope.log

# REFERENCE OPERATING POINT
# Runs outside CI on the schematic at every corner, because the device parameters that it reads
# exist only in the schematic netlist. Its figures go to the table build/reference_op.md.
.PHONY: reference-op
reference-op: netlists logic
	signoff sim benches/records.toml reference_op --corner $(CORNERS) --schematic --samples 0 \
	  --out build/reference_op | tee build/reference_op.log
	tclsh meas/table.tcl build/reference_op reference_op $(subst $(comma), ,$(CORNERS)) > build/reference_op.md \
	  || { rm -f build/reference_op.md; exit 1; }

# SUPPLY STEP
# Runs outside CI at typical on the extracted core, and its result is recorded.
.PHONY: supply-step
supply-step: all
	signoff sim benches/records.toml supply_step --corner $(TYPICAL) --samples 0 --out build/supply_step | tee build/supply_step.log

# CODE WINDOW AT THE CROSSINGS
# The trim bench's mismatch run where the search picks its highest and lowest code. Rows trim_code
# and trim_code_sigma keep every sample's code and the code sigma in each run's spec/values.csv.
.PHONY: code-crossings
code-crossings: all
	@mkdir -p $(CROSSINGS); status=0; \
	signoff sim benches/crossings.toml trim --samples 30 --corner $(HIGHEST_CODE) \
	  --out $(CROSSINGS)/code_highest | tee $(CROSSINGS)/code_highest.log || status=1; \
	signoff sim benches/crossings.toml trim --samples 30 --corner $(LOWEST_CODE) --at vdd=1.98 \
	  --out $(CROSSINGS)/code_lowest | tee $(CROSSINGS)/code_lowest.log || status=1; \
	exit $$status

# DATASHEET PLOTS
# Curves come from their own runs, and the trim histogram from the last sign-off run in build/signoff/knivel.
CORNERS := tt_027C_1v80,ss_m20C_1v62,ss_085C_1v62,ff_m20C_1v98,ff_085C_1v98
SIGNOFF_VALUES := build/signoff/knivel/spec/values.csv
PLOTS := gain s11 nf trim

.PHONY: datasheet
datasheet: all
	@test -f $(SIGNOFF_VALUES) || { echo "datasheet: $(SIGNOFF_VALUES) is missing, run make signoff first"; exit 1; }
	signoff sim benches/records.toml curves --corner $(CORNERS) --samples 0 --out build/datasheet | tee build/datasheet.log
	@for corner in $(subst $(comma), ,$(CORNERS)); do for file in gain noise; do \
	  test -s build/datasheet/spec/curves/$$corner/$$file.txt || { echo "datasheet: no $$file curve at $$corner"; exit 1; }; \
	done; done
	gnuplot -e "curves='build/datasheet'; values='$(SIGNOFF_VALUES)'; output='doc'" doc/plots.gp
	@for plot in $(PLOTS); do test -s doc/$$plot.png || { echo "datasheet: doc/$$plot.png was not written"; exit 1; }; done

# CHECKS
check: all test signoff pending

test:
	tclsh tests/all.tcl

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
