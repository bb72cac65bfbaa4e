# Counter compiled for ngspice d_cosim (simulation="ivlng")

BUILD ?= build
IVERILOG ?= iverilog

RTL_SOURCES := rtl/counter.sv
RTL_IMAGE := $(BUILD)/rtl/counter.vvp

.PHONY: rtl

rtl: $(RTL_IMAGE)

$(RTL_IMAGE): $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s counter -o $@ $^
