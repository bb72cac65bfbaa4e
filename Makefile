# SYLNA build, simulation and tests

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
BUILD := build
CONFIG := signoff/sylna.toml

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists sim test signoff review clean

all: netlists rtl

include rtl/Makefile.inc

netlists: $(NETLISTS)

# xschem needs its user folder, and runs started together need the undo buffer in memory.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) -N $(notdir $@) $<
	@test -s $@

# the channel at typical: notch response, its figures and a plot
sim: all
	signoff sim $(CONFIG) notch --corner tt --at temp=27 --at vdd=1.8 --samples 0 --out $(BUILD)/sim/notch
	signoff sim $(CONFIG) channel --corner tt --samples 0 --out $(BUILD)/sim/channel
	$(PYTHON) benches/response.py $(BUILD)/sim/notch/spec/notch/tt_temp_27.0_vdd_1.8/response.csv \
	    --out doc/plots/response_tt.png

test: all
	$(PYTHON) -m pytest -q

signoff: all
	signoff run $(CONFIG)

# design-review benches, run by hand at the corners they name
review: all
	signoff sim $(CONFIG) ota_dc --corner ss_cold --schematic --at code=15
	signoff sim $(CONFIG) ota_dc --corner ff_hot --schematic --at code=0
	signoff sim $(CONFIG) ota_noise --corner tt --schematic
	signoff sim $(CONFIG) noise_budget --corner tt
	signoff sim $(CONFIG) sampler --corner ss_cold

clean:
	rm -rf $(BUILD)
