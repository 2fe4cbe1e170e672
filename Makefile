# ductrim-ldo: build, tests and recorded runs. Run from the project root.
#   make setup    the Python packages the measurements, tests and plots import (numpy, scipy, pytest, matplotlib,
#                 klayout)
#   make cosim    the calibration logic compiled for ngspice's d_cosim (Icarus)
#   make plot     the regulator's start-up at the typical corner (extracted core), plot in docs/startup_tt.png
#   make test     the README's test command: unit tests, then the whole sign-off run
#   make ramp1ms  recorded run (not in CI): start-up on a 1 ms VIN ramp at tt
#   make dip, make entoggle  recorded runs: VIN dip after CAL_DONE, EN low mid-calibration
#   make seeds    recorded run: the trim search with 30 seeds at slow_cold and fast_hot
#   make crossings  recorded run: each block's shortest bench at slow_cold and at fast_hot with VIN 2.5 V
#   make inrush   recorded run: phase margin at the inrush current plus full load (32 mA)
#   make flow     the calibration logic through the stock OpenROAD flow (also run by signoff as bench `flow`),
#                 and a small picture of its routed layout in docs/ldo_cal_layout.png
#   make dac      regenerate spice/ldo_trimdac.sp from its generator
#   make datasheet  the datasheet's curves (docs/curves/) and docs/characteristics.md from a CI run's folders:
#                 RUN (default build/signoff/ductrim_ldo), COMMIT (default HEAD), FAILED (runs that failed in CI)
#   make model-cal  recorded run: the trim on the model at tt, slow_cold and fast_hot (recorded/model_cal.txt)

PYTHON ?= python3
CONFIG := signoff/ductrim_ldo.toml

include rtl/build.mk
include layout/layout.mk

.PHONY: setup plot test unit signoff ramp1ms flow dac clean

setup:
	$(PYTHON) -m pip install --quiet numpy scipy pytest matplotlib klayout

unit:
	$(PYTHON) -m pytest -q

# every configuration in signoff/ (the limits file is included by them, not run): the regulator, then the drawn core
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: cosim extract
	status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; exit $$status

test: unit signoff

# signoff sim judges every row of the bench at the forced point (rows defined at no load too), so its verdict does not
# gate the plot; ldomeas.post does: it fails when the simulation failed or stopped before its end. Every parameter
# that some start-up row sets is pinned, so that one run is made, not one for each row's own point.
PLOT_AT := --at rload=120 --at temp=27 --at ten=1 --at tstop=200e-6 --at taon=0 --at tloss=1 --at tvref=0
PLOT_RUN := build/plot/spec/startup/tt_rload_120.0_taon_0.0_temp_27.0_ten_1.0_tloss_1.0_tstop_0.0002_tvref_0.0
plot: cosim extract
	rm -rf build/plot
	signoff sim $(CONFIG) startup --corner tt $(PLOT_AT) --out build/plot || true
	$(PYTHON) -m ldomeas.post startup --dir $(PLOT_RUN)
	$(PYTHON) scripts/plot_startup.py $(PLOT_RUN)/startup.dat docs/startup_tt.png \
		--title "Start-up, tt, 10 mA (extracted core; make plot)"

ramp1ms: cosim
	rm -rf build/ramp1ms
	signoff sim recorded/ductrim_recorded.toml startup --corner tt --at rload=1e9 --at tramp=1e-3 --at tstop=1.4e-3 --out build/ramp1ms | tee build/ramp1ms.log
	$(PYTHON) -m ldomeas.post startup --dir build/ramp1ms/spec/startup/tt_*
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

# The datasheet's curves and characteristics table from the run folders of a CI run (no simulation). A run that
# failed in that CI run is accepted only when named in FAILED (BENCH/RUN, space-separated); the table names it.
RUN ?= build/signoff/ductrim_ldo
COMMIT ?= $(shell git rev-parse --short HEAD)
FAILED ?=
.PHONY: datasheet
datasheet:
	$(PYTHON) scripts/datasheet.py $(RUN) $(COMMIT) $(addprefix --failed ,$(FAILED))

# Recorded runs (not in CI; results in docs/review.md): a VIN dip below the UVLO after CAL_DONE, and EN low for 5 us
# in the middle of the calibration, both at tt with no load.
.PHONY: dip entoggle
dip: cosim
	rm -rf build/dip
	signoff sim recorded/ductrim_recorded.toml startup --corner tt --at rload=1e9 --at tdip=120e-6 --at vdip=2.0 \
		--at tstop=500e-6 --out build/dip | tee build/dip.log
	$(PYTHON) -m ldomeas.post startup --dir build/dip/spec/startup/tt_*
	$(PYTHON) scripts/plot_startup.py build/dip/spec/startup/tt_*/startup.dat docs/startup_dip_tt.png \
		--title "VIN dip to 2.0 V at 120 us, tt, no load (schematic; make dip)"

entoggle: cosim
	rm -rf build/entoggle
	signoff sim recorded/ductrim_recorded.toml startup --corner tt --at rload=1e9 --at ten=22e-6 --at tstop=420e-6 \
		--out build/entoggle | tee build/entoggle.log
	$(PYTHON) -m ldomeas.post startup --dir build/entoggle/spec/startup/tt_*
	$(PYTHON) scripts/plot_startup.py build/entoggle/spec/startup/tt_*/startup.dat docs/startup_entoggle_tt.png \
		--title "EN low 22-27 us (mid-calibration), tt, no load (schematic; make entoggle)"

# Recorded run (not in CI): the trim search with 30 fixed seeds at slow_cold and at fast_hot.
.PHONY: seeds
seeds: cosim
	signoff sim recorded/ductrim_recorded.toml trim --corner slow_cold --samples 30 --at vdd=2.5 --at temp=-40 \
		--out build/seeds_sc | tee build/seeds_sc.log
	signoff sim recorded/ductrim_recorded.toml trim --corner fast_hot --samples 30 --at vdd=3.6 --at temp=125 \
		--out build/seeds_fh | tee build/seeds_fh.log

# Recorded run (not in CI): each block's shortest bench at the crossings: slow_cold, and fast_hot at VIN 2.5 V.
BLOCKS := lsup lsdn latch uvlo softstart insel
.PHONY: crossings
crossings:
	for b in $(BLOCKS); do \
		signoff sim recorded/ductrim_recorded.toml blk_$$b --corner slow_cold --out build/cross_$${b}_sc; \
		signoff sim recorded/ductrim_recorded.toml blk_$$b --corner fast_hot --at vdd=2.5 --out build/cross_$${b}_fh25; \
	done | tee build/crossings.log

# Recorded runs (not in CI; docs/uvlo.md): the UVLO comparator's device mismatch over 30 seeds, its thresholds on
# slow VIN ramps (2.2 to 2.7 V and back in 1 ms and in 10 ms) against the DC sweeps of the uvlo bench, and those
# sweeps at the crossings (passives against transistors; ss at 125 C, ff at -40 C).
.PHONY: uvlo-records
uvlo-records:
	mkdir -p build
	signoff sim recorded/ductrim_recorded.toml blk_uvlo_match --corner tt --samples 30 --out build/uvlo_match \
		| tee build/uvlo_records.log
	for r in 1e-3 10e-3; do \
		signoff sim recorded/ductrim_recorded.toml uvlo_ramp --corner tt --at tramp=$$r --out build/uvlo_ramp_$$r; \
	done | tee -a build/uvlo_records.log
	for c in ss_bcs ff_wcs; do \
		signoff sim recorded/ductrim_recorded.toml uvlo --corner $$c --out build/uvlo_$$c; \
	done | tee -a build/uvlo_records.log
	signoff sim recorded/ductrim_recorded.toml uvlo --corner slow_cold --at temp=125 --out build/uvlo_ss_hot \
		| tee -a build/uvlo_records.log
	signoff sim recorded/ductrim_recorded.toml uvlo --corner fast_hot --at temp=-40 --out build/uvlo_ff_cold \
		| tee -a build/uvlo_records.log

# Recorded run (not in CI): phase margin at the soft-start's inrush current plus full load (32 mA), both ESR ends.
.PHONY: inrush
inrush:
	for c in tt slow_cold fast_hot; do \
		signoff sim recorded/ductrim_recorded.toml loop --corner $$c --at iload=0.032 --at esr=0.01,0.1 \
			--out build/inrush_$$c; \
	done | tee build/inrush.log

# Recorded run (not in CI): passives against transistors (corners ss_bcs: ss devices, bcs passives, -40 C, VIN 2.5 V;
# ff_wcs: ff devices, wcs passives, 125 C, VIN 2.5 V), each block's shortest bench, the saturation margins and the
# bias start-up; the saturation margins at VIN 3.6 V too.
.PHONY: passives
passives:
	for c in ss_bcs ff_wcs; do \
		for b in $(BLOCKS) sat bias_start; do \
			signoff sim recorded/ductrim_recorded.toml $$( [ $$b = sat ] || [ $$b = bias_start ] && echo $$b || echo blk_$$b ) \
				--corner $$c --out build/pass_$${b}_$$c; \
		done; \
		signoff sim recorded/ductrim_recorded.toml sat --corner $$c --at vdd=3.6 --out build/pass_sat36_$$c; \
	done 2>&1 | tee build/passives.log

# Recorded run (not in CI): the trim on the Verilog-A model with the spreads of 12 mismatch copies of the core (its
# offset at seven codes: the DAC's bit weights) and of the latch, 200 samples through the model, at three corners.
# Each corner's figures (or its failure) go to recorded/model_cal.txt.
MODEL_CAL_CORNERS := tt slow_cold fast_hot
.PHONY: model-cal
model-cal: extract
	mkdir -p build
	echo "# Written by make model-cal: signoff sim recorded/model_cal.toml model_cal --corner C --out build/model_cal/C" > build/model_cal.txt
	for c in $(MODEL_CAL_CORNERS); do \
		signoff sim recorded/model_cal.toml model_cal --corner $$c --out build/model_cal/$$c > build/model_cal_$$c.log 2>&1; \
		echo "## $$c" >> build/model_cal.txt; \
		grep -h "^[a-z0-9_]* = " build/model_cal/$$c/spec/model_cal/$$c/command.log >> build/model_cal.txt \
			|| grep -h "^model_cal $$c" build/model_cal_$$c.log >> build/model_cal.txt; \
	done
	cp build/model_cal.txt recorded/model_cal.txt
