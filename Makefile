# ----------------------------------------------------------------------------
# Makefile   builds, simulates and signs off the damsac converter
# ----------------------------------------------------------------------------

PYTHON   ?= python3
BUILD    ?= build
CONFIG   := signoff/damsac.toml
CONFIGS  := signoff/damsac.toml signoff/core.toml
CELLS    := bias ota cmfb caparray sampler refsw intsw preamp latch phasedrv
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

VIN    ?= 0.01
GAIN   ?= 1
BITS   ?= 10
CORNER ?= tt_1v80_27c

export TMPDIR := /tmp

.PHONY: all build netlists svg typ convert test pytest signoff runtimes pending \
        corners pex ctrl flow sndr linearity yield supply datasheet clean

all: build

build: netlists cosim layout

include mk/cosim.mk
include mk/layout.mk

# ----------------------------------------------------------------------------
# Schematics and netlists
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem wants a writable home of its own, so each run gets one under build/.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(BUILD)/xschem $(BUILD)/home/.xschem
	cd $(BUILD)/xschem && HOME=$(abspath $(BUILD)/home) XSCHEM_USER_LIBRARY_PATH=$(abspath xschem) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory' --netlist_path . --netlist_filename $*.spice $(abspath xschem/$*.sch) > $*.log 2>&1
	test -s $@

$(BUILD)/xschem/phasedrv.spice: xschem/delaystage.sch xschem/delaystage.sym xschem/delaygate.sch xschem/delaygate.sym \
                               xschem/phaseout.sch xschem/phaseout.sym

# Rendered schematics, for reading
svg: $(CELLS:%=$(BUILD)/svg/%.svg)

$(BUILD)/svg/%.svg: xschem/%.sch
	@mkdir -p $(BUILD)/svg $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) XSCHEM_USER_LIBRARY_PATH=$(abspath xschem) xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    --svg --plotfile $(abspath $@) $(abspath $<) > $(BUILD)/svg/$*.log 2>&1
	test -s $@

# ----------------------------------------------------------------------------
# Conversions
# ----------------------------------------------------------------------------

typ: build
	$(PYTHON) tools/convert.py typ

convert: build
	$(PYTHON) tools/convert.py one --vin $(VIN) --gain $(GAIN) --bits $(BITS) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: build pytest signoff runtimes datasheet pending

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole, even after one has failed
signoff:
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# ngspice's own CPU time of each transient run of the sign-off just made
runtimes:
	$(PYTHON) tools/runtimes.py $(BUILD)/signoff/damsac convert gain8 startup

# Controller bench and reset test, outside sign-off
ctrl:
	$(PYTHON) tools/ctrl_bench.py ctrl --dir $(BUILD)/ctrl/ctrl
	$(PYTHON) tools/ctrl_bench.py reset --dir $(BUILD)/ctrl/reset

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

corners: build
	$(PYTHON) tools/corners.py

# Drawn core: its sign-off, the wiring capacitance of its key nets, and the
# conversions of codes_typ on it
pex: build
	signoff run signoff/core.toml
	signoff extract signoff/core.toml core
	$(PYTHON) tools/pexcaps.py $(BUILD)/extracted/core.spice
	$(PYTHON) tools/convert.py typ

# ----------------------------------------------------------------------------
# Controller, RTL to routed layout
# ----------------------------------------------------------------------------

flow:
	rm -rf $(BUILD)/flow
	$(PYTHON) tools/flow.py $(BUILD)/flow

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
# From the last sign-off in build/signoff/; it simulates nothing.

datasheet:
	$(PYTHON) tools/datasheet.py

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
# Block simulations at the corner, then the model's SNDR and its spectrum
sndr: build
	signoff sim runs/sndr.toml model --corner $(CORNER) --out $(BUILD)/signoff/sndr
	$(PYTHON) tools/spectrum.py $(BUILD)/signoff/sndr/spec/model/$(CORNER) --corner $(CORNER)

# Thirty mismatch seeds at tt_1v80_27c, each a ramp and an SNDR record, at
# BITS = 10 or 12; the 12-bit ramp has four times the points.
RAMP_POINTS = $(if $(filter 12,$(BITS)),262144,65536)

linearity: build
	@case "$(BITS)" in 10|12) ;; *) echo "linearity: BITS=$(BITS) must be 10 or 12" >&2; exit 2;; esac
	signoff sim runs/linearity.toml model --corner tt_1v80_27c --samples 30 --at bits=$(BITS) \
	    --at ramp_points=$(RAMP_POINTS) --out $(BUILD)/signoff/linearity$(BITS)
	$(PYTHON) tools/linearity.py $(BUILD)/signoff/linearity$(BITS)/spec/model --corner tt_1v80_27c --bits $(BITS)

# Thirty mismatch samples of a draw of their own (seed 11) at every corner
yield: build
	signoff sim runs/yield.toml model --samples 30 --seed 11 --out $(BUILD)/signoff/yield
	$(PYTHON) tools/sndr_yield.py $(BUILD)/signoff/yield/spec/model

# The avdd current over one conversion at tt_1v80_27c and ff_1v98_70c
supply: build
	signoff sim $(CONFIG) supply_current --corner tt_1v80_27c,ff_1v98_70c --out $(BUILD)/signoff/supply
	$(PYTHON) tools/supply_plot.py $(BUILD)/signoff/supply/spec/supply_current

clean:
	rm -rf $(BUILD)
