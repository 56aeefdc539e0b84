.PHONY: all logic layout plot calibrate calibrate-vctrl-high test signoff clean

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

# drawn core, written as gds and .mag
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	test -s $@

plot: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/layout/core.gds $@

calibrate: logic layout
	signoff sim signoff/diocal.toml calibrate --corner tt --samples 0

# calibration with vctrl at 1.5 V instead of 0.3 V until done, at typical
calibrate-vctrl-high: logic layout
	signoff sim signoff/diocal.toml calibrate --corner tt --samples 0 --at vctrl_cal=1.5

test:
	python3 -m pytest -q tests

signoff: logic layout
	signoff run signoff/diocal.toml

clean:
	rm -rf build spec
