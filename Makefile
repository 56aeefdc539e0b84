.PHONY: all logic calibrate calibrate-vctrl-high headroom test signoff clean

all: logic

# logic
logic: build/cosim/diocal_cal_cosim.so

# vlnggen names its output after a .v source, so for these .sv sources it
# writes .so and _obj_dir in the working directory. --x-initial-edge lets
# the reset held low from time zero reach the flops.
build/cosim/diocal_cal_cosim.so: rtl/diocal_cal.sv rtl/diocal_cal_cosim.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module diocal_cal_cosim --x-initial-edge \
		../../rtl/diocal_cal.sv ../../rtl/diocal_cal_cosim.sv
	mv build/cosim/.so $@

calibrate: logic
	signoff sim signoff/diocal.toml calibrate --corner tt --samples 0

# calibration with vctrl at 1.5 V instead of 0.3 V until done, at typical
calibrate-vctrl-high: logic
	signoff sim signoff/diocal.toml calibrate --corner tt --samples 0 --at vctrl_cal=1.5

# margin over saturation of every stacked current device at the code nearest
# 512 MHz, at the sign-off corners and the crossings, two runs at a time
HEADROOM_CORNERS = tt ss_cold ff_hot ff_hot_low ss_hot_low ff_cold_high ss_cold_lowrc \
	ff_hot_highrc sf_cold_high fs_cold_low tt_vdig_low

headroom: $(HEADROOM_CORNERS:%=build/runs/headroom_%)
	python3 -m diocal.headroom table $^

build/runs/headroom_%: bench/headroom.sp $(wildcard netlist/*.sp)
	rm -rf $@
	signoff sim crossings/diocal_headroom.toml headroom --corner $* --schematic --samples 0 --out $@

test:
	python3 -m pytest -q tests

signoff: logic
	signoff run signoff/diocal.toml

clean:
	rm -rf build spec
