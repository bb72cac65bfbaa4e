# SYLNA build, simulation and tests

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
BUILD := build
CONFIG := signoff/sylna.toml

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists layout sim test signoff review model clean

all: netlists rtl $(BUILD)/layout/resonator_core.gds

include rtl/Makefile.inc

netlists: $(NETLISTS) $(BUILD)/lvs/resonator_core.spice

# the core's netlist holds its subcells' netlists too
$(BUILD)/xschem/resonator_core.spice: xschem/ota.sch xschem/ota_output.sch xschem/ota_output_gated.sch $(wildcard xschem/*.sym)

# The OTA's estimated wire loads are ideal capacitors, which no layout can match.
# The drawn core brings its own wiring, so they are left out of its LVS source.
$(BUILD)/lvs/resonator_core.spice: $(BUILD)/xschem/resonator_core.spice
	@mkdir -p $(@D)
	sed '/^C[0-9]/d' $< > $@

# the drawn resonator core: Magic writes only the GDS, so no stale .mag can be loaded
$(BUILD)/layout/resonator_core.gds: layout/resonator_core.tcl
	@mkdir -p $(@D)
	rm -f $(@D)/*.mag $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    $(abspath layout/resonator_core.tcl) < /dev/null
	@test -s $@

layout: $(BUILD)/lvs/resonator_core.spice
	rm -f $(BUILD)/layout/resonator_core.gds
	$(MAKE) $(BUILD)/layout/resonator_core.gds
	$(PYTHON_EXE) layout/plot.py $(BUILD)/layout/resonator_core.gds doc/plots/resonator_core.png

# xschem needs its user folder, and runs started together need the undo buffer in memory.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath xschem)' \
	    -o $(abspath $(@D)) -N $(notdir $@) $<
	@test -s $@

# the channel at typical: notch response, its figures and a plot in build/sim
sim: all
	signoff sim $(CONFIG) notch --corner tt --at temp=27 --at vdd=1.8 --samples 0 --out $(BUILD)/sim/notch
	signoff sim $(CONFIG) channel --corner tt --samples 0 --out $(BUILD)/sim/channel
	$(PYTHON) benches/plots.py response tt=$(BUILD)/sim/notch/spec/notch/tt_temp_27.0_vdd_1.8/response.csv \
	    --title "SYLNA channel, trimmed, tt (extracted core)" --out $(BUILD)/sim/response_tt.png

test: all
	$(PYTHON) -m pytest -q

signoff: all
	signoff run $(CONFIG)

# design-review benches, run by hand at the corners they name
review: all
	signoff sim $(CONFIG) ota_dc --corner ss_cold --schematic --out $(BUILD)/sim/ota_dc
	signoff sim $(CONFIG) ota_dc --corner ff_hot --schematic --out $(BUILD)/sim/ota_dc_ff
	signoff sim $(CONFIG) ota_noise --corner tt --schematic
	signoff sim $(CONFIG) noise_budget --corner tt
	signoff sim $(CONFIG) sampler --corner ss_cold
	signoff sim $(CONFIG) trim_sweep --corner ss_cold --schematic --out $(BUILD)/sim/trim_sweep
	signoff sim $(CONFIG) tone_margin --corner ss_cold --at temp=-40,85 --at vdd=1.62,1.98 --at code=14 --schematic --out $(BUILD)/sim/tone_margin
	signoff sim $(CONFIG) bias_dc --corner tt,ss_cold,ff_hot --at temp=-40,27,85 --at vdd=1.62,1.98 --out $(BUILD)/sim/bias_dc

# the model at the three corners and its mismatch population at tt
model: all
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --out $(BUILD)/sim/model
	signoff sim $(CONFIG) model_population --corner tt --out $(BUILD)/sim/model_population
	$(PYTHON) benches/model_report.py $(BUILD)/sim/model $(BUILD)/sim/model_population --out $(BUILD)/model --plot doc/plots/model_mismatch.png

clean:
	rm -rf $(BUILD)
