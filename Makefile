SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
RTL := rtl/tidycal_pkg.sv rtl/tidycal_clock_gate.sv rtl/tidycal_logic.sv
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl synth layout plots demo test pytest signoff crossings clean

all: rtl synth layout

rtl: build/rtl/tidycal_cosim.so

build/rtl/tidycal_cosim.so: $(RTL) rtl/tidycal_cosim.v
	rm -rf build/rtl && mkdir -p build/rtl
	cd build/rtl && ngspice vlnggen $(addprefix ../../,$(RTL)) ../../rtl/tidycal_cosim.v > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	test -f $@ || { tail -20 build/rtl/vlnggen.log; exit 1; }

synth: build/synth/tidycal_logic.v

build/synth/tidycal_logic.v: $(RTL) flow/synth.ys
	mkdir -p build/synth
	cp $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib build/synth/typ.lib
	yosys -q -l build/synth/yosys.log flow/synth.ys

layout: build/dac/dac_extracted.spice

build/dac/dac_extracted.spice: layout/dac_layout.py spice/dac.spice
	python3 layout/dac_layout.py

# the committed picture of the drawn DAC
plots: build/dac/dac_extracted.spice
	python3 layout/dac_png.py

# power-on calibration and six DC inputs at typical, printing the codes
demo: all
	signoff sim signoff/tidycal_sar.toml calibrate --corner tt

# each block's shortest benches at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES := dac_weights dac_op dac_noise sampler_track sampler_stress preamp_op latch_hold comparator_noise trial_settle
crossings: all
	mkdir -p build/crossings
	printf '%s\n' $(CROSSING_BENCHES) | xargs -P 4 -I{} sh -c \
	  'signoff sim signoff/crossings/crossings.toml {} --schematic > build/crossings/{}.log 2>&1; echo "{} exit $$?"'
	grep -h " = \|error\|fail" build/crossings/*.log | sort | uniq > build/crossings/summary.txt

pytest:
	python3 -m pytest -q tests

# every configuration runs, and the target fails afterwards if any of them failed
signoff: all
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; done; exit $$status

test: pytest signoff

clean:
	rm -rf build
