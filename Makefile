PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR := /tmp

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := lna_core bias_dac replica knivel_core comparator buffer
NETLISTS := $(CELLS:%=build/spice/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
TYPICAL := tt_027C_1v80

.PHONY: all netlists generated logic run check test signoff pending clean
.DELETE_ON_ERROR:

all: netlists logic

# NETLISTS
netlists: $(NETLISTS)

# xschem needs a settings folder in HOME, and memory undo when runs overlap.
build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o build/spice -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# The parent sheet netlists its children, so it is rebuilt when one of them changes.
build/spice/knivel_core.spice: xschem/lna_core.sch xschem/bias_dac.sch xschem/replica.sch \
  xschem/lna_core.sym xschem/bias_dac.sym xschem/replica.sym

# GENERATED SCHEMATICS
GENERATED := comparator buffer

generated: $(GENERATED:%=build/generate/%.sch)
	@status=0; for cell in $(GENERATED); do \
	  diff -u xschem/$$cell.sch build/generate/$$cell.sch || status=1; \
	done; exit $$status

build/generate/%.sch: xschem/generate/%.py xschem/generate/schematic.py
	@mkdir -p build/generate
	python3 -B $< $@

# LOGIC
logic: build/rtl/knivel_sar.spice

build/rtl/knivel_sar.json: rtl/knivel_sar.sv synth/knivel_sar.tcl
	mkdir -p build/rtl
	yosys -q -l build/rtl/yosys.log -c synth/knivel_sar.tcl

build/rtl/knivel_sar.spice: build/rtl/knivel_sar.json synth/write_spice.tcl
	tclsh synth/write_spice.tcl build/rtl/knivel_sar.json $@

# WHOLE CIRCUIT AT TYPICAL
run: all
	signoff sim signoff/knivel.toml whole --corner $(TYPICAL)

# CHECKS
check: all generated test signoff pending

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
