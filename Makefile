SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
RTL := rtl/tidycal_pkg.sv rtl/tidycal_clock_gate.sv rtl/tidycal_logic.sv
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl synth layout flow plots demo demo-transistors test pytest signoff crossings model-runs clean

# The flow takes most of the build, so the cosimulation library and the drawn DAC are built beside it.
all:
	$(MAKE) --jobs=3 --output-sync=target rtl synth layout flow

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

# routed logic from the kit's OpenROAD flow
FLOW_RESULTS := build/flow/results/ihp-sg13g2/tidycal_logic/base
FLOW_FILES := flow/flow.sh flow/config.mk flow/tidycal_logic.sdc flow/post_cts.tcl flow/make_tracks.tcl flow/fastroute.tcl

flow: $(FLOW_RESULTS)/6_final.spef

$(FLOW_RESULTS)/6_final.spef: build/synth/tidycal_logic.v $(FLOW_FILES)
	bash flow/flow.sh

layout: build/dac/dac_extracted.spice

build/dac/dac_extracted.spice: layout/dac_layout.py spice/dac.spice
	python3 layout/dac_layout.py

# the datasheet's pictures: the drawn DAC, timing and model plots in seconds, the wake and power runs on
# transistors in about half an hour
plots: all
	mkdir -p build/plots
	python3 layout/dac_png.py
	python3 doc/plots/timing.py doc
	signoff sim signoff/tidycal_sar.toml model --corner ss_hot --samples 0 --out build/plots/model > build/plots/model.log
	python3 doc/plots/model_plots.py build/plots/model/spec/model/ss_hot/command.log doc
	signoff sim signoff/tidycal_sar.toml wake --corner tt --out build/plots/wake > build/plots/wake.log
	python3 doc/plots/wake_plot.py build/plots/wake/spec/wake/tt doc/wake.png
	signoff sim signoff/tidycal_sar.toml power --corner tt --out build/plots/power > build/plots/power.log
	python3 doc/plots/power_plot.py build/plots/power/spec/power/tt doc/power.png

# power-on calibration and six DC inputs of the model around the logic, in seconds
demo:
	python3 model/demo.py

# the same on transistors at typical, about half an hour
demo-transistors: all
	signoff sim signoff/tidycal_sar.toml calibrate --corner tt

# each block's shortest benches at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES := dac_weights dac_op dac_noise sampler_track sampler_stress sampler_sine preamp_op latch_hold comparator_noise trial_settle
crossings: all
	mkdir -p build/crossings
	printf '%s\n' $(CROSSING_BENCHES) | xargs -P 4 -I{} sh -c \
	  'signoff sim signoff/crossings/crossings.toml {} --schematic > build/crossings/{}.log 2>&1; echo "{} exit $$?"'
	grep -h " = \|error\|fail" build/crossings/*.log | sort | uniq > build/crossings/summary.txt

# design runs of the model outside CI, at the four corners, tt at 125 C and two mismatch samples at both
# ends of the temperature range: weights captured at one temperature and used at another, and the noise
# budget term by term at the worst corner, about 12 minutes on two cores
MODEL_RUNS := 'ss_cold_samples --corner ss_cold --samples 2' 'ss_hot_samples --corner ss_hot --samples 2' \
  'ss_cold --corner ss_cold --samples 0' 'ss_hot --corner ss_hot --samples 0' 'tt --corner tt --samples 0' \
  'tt_125 --corner tt --at temp=125 --samples 0' 'ff_hot --corner ff_hot --samples 0'
model-runs: layout
	rm -rf build/model_runs && mkdir -p build/model_runs
	printf '%s\n' $(MODEL_RUNS) | xargs -P 2 -L 1 sh -c \
	  'signoff sim signoff/tidycal_sar.toml model -j 1 --out build/model_runs/$$0 "$$@" > build/model_runs/$$0.log 2>&1; echo "$$0 exit $$?"'
	set -o pipefail; python3 model/design_runs.py build/model_runs | tee build/model_runs/design_runs.txt

pytest:
	python3 -m pytest -q tests

# Every configuration runs, and the target fails afterwards if any of them failed. The drawn DAC's needs
# only the DAC, so it runs while the flow routes the logic; the others wait for the whole build.
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(SIGNOFF_CONFIGS))

signoff:
	$(MAKE) --jobs=4 --keep-going $(SIGNOFF_RUNS)

signoff-dac: layout
	@echo "== signoff run signoff/dac.toml"
	signoff run signoff/dac.toml

signoff-%: rtl synth layout flow
	@echo "== signoff run signoff/$*.toml"
	signoff run signoff/$*.toml

test: pytest signoff

clean:
	rm -rf build
