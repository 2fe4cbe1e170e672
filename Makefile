# ductrim-ldo: build, tests and recorded runs. Run from the project root.
#   make setup    the Python packages the measurements, tests and plots import (numpy, scipy, pytest, matplotlib)
#   make cosim    the calibration logic compiled for ngspice's d_cosim (Icarus)
#   make plot     the regulator's start-up at the typical corner (schematic), plot in docs/startup_tt.png
#   make test     the README's test command: unit tests, then the whole sign-off run
#   make ramp1ms  recorded run (not in CI): start-up on a 1 ms VIN ramp at tt (review finding R5)
#   make flow     the calibration logic through the stock OpenROAD flow (also run by signoff as bench `flow`),
#                 and a small picture of its routed layout in docs/ldo_cal_layout.png
#   make dac      regenerate spice/ldo_trimdac.sp from its generator

PYTHON ?= python3
CONFIG := signoff/ductrim_ldo.toml

include rtl/build.mk

.PHONY: setup plot test unit signoff ramp1ms flow dac clean

setup:
	$(PYTHON) -m pip install --quiet numpy scipy pytest matplotlib

unit:
	$(PYTHON) -m pytest -q

signoff: cosim
	signoff run $(CONFIG)

test: unit signoff

plot: cosim
	signoff sim $(CONFIG) startup --corner tt --at rload=120 --out build/plot
	$(PYTHON) scripts/plot_startup.py build/plot/spec/startup/tt_rload_120.0/startup.dat docs/startup_tt.png \
		--title "Start-up, tt, 10 mA (schematic; make plot)"

ramp1ms: cosim
	signoff sim recorded/ductrim_recorded.toml startup --corner tt --at rload=1e9 --at tramp=1e-3 --at tstop=1.15e-3 --out build/ramp1ms | tee build/ramp1ms.log
	$(PYTHON) scripts/plot_startup.py build/ramp1ms/spec/startup/tt_*/startup.dat \
		docs/startup_1ms_tt.png --title "Start-up on a 1 ms VIN ramp, tt, no load (schematic; make ramp1ms)"

flow:
	bash flow/run.sh
	$(PYTHON) scripts/plot_layout.py build/flow/reports/ihp-sg13g2/ldo_cal/base/final_routing.webp.png \
		docs/ldo_cal_layout.png

dac:
	$(PYTHON) spice/gen_trimdac.py > spice/ldo_trimdac.sp

clean:
	rm -rf build
