.PHONY: all logic layout plot plots records calibrate calibrate-full calibrate-vctrl-high calibrate-filter-large crossings headroom test signoff clean

all: logic

# logic
logic: build/cosim/diocal_cal_cosim.so

# vlnggen names its output after a .v source, so for these .sv sources it
# writes .so and _obj_dir in the working directory. --x-initial-edge lets
# the reset held low from time zero reach the flops.
build/cosim/diocal_cal_cosim.so: rtl/diocal_cal.sv rtl/diocal_clock_gate.sv rtl/diocal_toggle.sv rtl/diocal_cal_cosim.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module diocal_cal_cosim --x-initial-edge \
		../../rtl/diocal_cal.sv ../../rtl/diocal_clock_gate.sv ../../rtl/diocal_toggle.sv ../../rtl/diocal_cal_cosim.sv
	mv build/cosim/.so $@

# drawn core, written as gds and .mag
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

# the whole circuit simulates magic's extraction with each device's fingers merged, so that
# the 0.25 um group cascodes count as seven devices and not as 198
layout: build/layout/core.gds build/layout/core_merged.spice

build/layout/core_merged.spice: build/layout/core.gds layout/merge_fingers.py
	signoff extract signoff/diocal_core.toml core
	python3 layout/merge_fingers.py build/extracted/core.spice $@

build/layout/core.gds: layout/core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	test -s $@

plot: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/layout/core.gds $@

# the calibration at typical, ending once the calibrated read closes (about 7 minutes)
CALIBRATE_READ = signoff sim targets/diocal_read.toml calibrate_read --corner tt --samples 0 --at t_end=2120n

calibrate: logic layout
	@echo "calibrating at tt: about 7 minutes of ngspice with the logic in the loop"
	$(CALIBRATE_READ)

# the whole calibrate bench at typical, with its tuning, supply-step and pushing windows (about 15 minutes)
calibrate-full: logic layout
	signoff sim signoff/diocal.toml calibrate --corner tt --samples 0

# calibration with the loop filter on vctrl charged to 1.5 V instead of 0.3 V, at typical
calibrate-vctrl-high: logic layout
	$(CALIBRATE_READ) --at vctrl_cal=1.5

# calibration with the largest loop filter that the datasheet allows (10 pF, then 3 kohm in series with 100 pF),
# discharged to 0 V, at typical
calibrate-filter-large: logic layout
	$(CALIBRATE_READ) --at filter_c1=10e-12 --at filter_r=3000 --at filter_c2=100e-12 --at vctrl_cal=0

# each block's short benches and the whole calibration at the crossings of the ranges, outside ci;
# run with -j, one ngspice thread per run. a row missed at a crossing makes signoff sim exit 1,
# so the figures are kept and read, not the exit status.
CROSSING_CORNERS = ff_hot_low ss_hot_low ff_cold_high ss_cold_lowrc ff_hot_highrc sf_cold_high fs_cold_low tt_vdig_low
CROSSING_BENCHES = calibrate dac startup fine preset coupling
CROSSING_RUNS = $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench)-$(corner).out))

crossings: logic layout $(CROSSING_RUNS)
	@for run in $(CROSSING_RUNS); do head -n 1 $$run; done

build/crossings/%.out:
	mkdir -p build/crossings
	signoff sim crossings/diocal_crossings.toml $(firstword $(subst -, ,$*)) \
		--corner $(word 2,$(subst -, ,$*)) --samples 0 --out build/crossings/$* > $@.part 2>&1 || true
	grep -q "^$(firstword $(subst -, ,$*)) " $@.part && mv $@.part $@

# margin over saturation of every stacked current device at the code nearest
# 512 MHz, at the sign-off corners and the crossings, two runs at a time
HEADROOM_CORNERS = tt ss_cold ff_hot ff_hot_low ss_hot_low ff_cold_high ss_cold_lowrc \
	ff_hot_highrc sf_cold_high fs_cold_low tt_vdig_low

headroom: $(HEADROOM_CORNERS:%=build/runs/headroom_%)
	python3 -m diocal.headroom table $^

build/runs/headroom_%: bench/headroom.sp $(wildcard netlist/*.sp)
	rm -rf $@
	signoff sim crossings/diocal_headroom.toml headroom --corner $* --schematic --samples 0 --out $@

# the model at the three corners: frequency against code, vctrl and temperature, written to records/
MODEL_CORNERS = tt ss_cold ff_hot

records: $(MODEL_CORNERS:%=build/model/%.json)
	python3 -m diocal.records records $^

build/model/%.json: diocal/model.py diocal/model_bench.py diocal/blocks.py $(wildcard netlist/*.sp) | layout
	rm -rf build/model/$*
	mkdir -p build/model
	signoff sim signoff/diocal.toml model --corner $* --samples 0 --out build/model/$*
	cp build/model/$*/spec/model/$*/model.json $@

# the datasheet's curves: the records above, and a calibration at ss_cold for the supply step
plots: build/plots/calibrate-ss_cold/spec/calibrate/ss_cold/calibrate.txt
	python3 -m diocal.plots records build/plots/calibrate-ss_cold/spec/calibrate/ss_cold doc

build/plots/calibrate-ss_cold/spec/calibrate/ss_cold/calibrate.txt: | logic layout
	rm -rf build/plots/calibrate-ss_cold
	signoff sim signoff/diocal.toml calibrate --corner ss_cold --samples 0 --out build/plots/calibrate-ss_cold

test:
	python3 -m pytest -q tests

signoff: logic layout
	signoff run signoff/diocal.toml

clean:
	rm -rf build spec
