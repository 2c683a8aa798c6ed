SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)
CORNER ?= tt_1p20_27
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: all deps test-deps netlists layout rules picture dc model sine crossings model-crossings model-sine mismatch slow-corners test check signoff clean

all: netlists

netlists: $(NETLISTS)

layout: build/layout/ota1.gds

# committed picture of the drawn OTA
picture: build/layout/ota1.gds layout/render.py
	$(KLAYOUT_PYTHON) layout/render.py $< doc/ota1_layout.png

rules: build/layout/ota1.gds
	$(KLAYOUT_PYTHON) layout/rules.py $<

deps:
	python3 -m pip install -q -r requirements.txt

# pydsm, the peer simulator in the model's tests, builds from source against OpenBLAS's cblas.h
test-deps: deps
	dpkg -s libopenblas-dev >/dev/null 2>&1 || { apt-get update -qq && apt-get install -y -qq libopenblas-dev; }
	python3 -m pip install -q -r tests/requirements.txt

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) scripts/xschem_netlist.py
	python3 scripts/xschem_netlist.py $< build/xschem

build/layout/ota1.gds: layout/ota1.tcl layout/markers.py build/xschem/ota1.spice
	mkdir -p build/layout
	OTA1_NETLIST=build/xschem/ota1.spice OTA1_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota1.tcl </dev/null >build/layout/ota1.log 2>&1 || { tail build/layout/ota1.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/markers.py $@

# main job: the whole modulator at DC in fast mode
dc: deps netlists layout
	signoff sim signoff/storvo.toml dc --corner $(CORNER)

# the error model at one corner: its block runs, then the loss budget in both modes
model: deps netlists layout
	signoff sim signoff/storvo.toml model --corner $(CORNER)

# the whole modulator on transistors with a sine, beside the ideal loop; about three hours of seven
# cores (runs/sine.md). The two ss_1p08_m40 runs test the long-transient stall of the cold corner
# (design review M7).
SINE_RECORD ?= 4096
SINE_RUNS ?= fast:tt_1p20_27 fast:ss_1p08_85 fast:ff_1p32_85 fast:ss_1p08_m40 slow:tt_1p20_27 slow:ff_1p32_85 \
	slow:ss_1p08_m40
# the report goes to build/; runs/sine.md keeps every attempt, copied from it
SINE_REPORT ?= build/sine/report.md
SINE_PLOT ?= doc/sine_spectrum.png
sine: deps netlists layout
	PYTHONPATH=. python3 scripts/sine_runs.py --record $(SINE_RECORD) --runs $(SINE_RUNS) \
		--report $(SINE_REPORT) --plot $(SINE_PLOT)

# each block's shortest bench in both modes at the crossings, outside CI; figures in runs/crossings.md
# The comparator's rows sweep VCM alone, so it gets both clocks from --at. capbank_z compares the
# two modes within one run and must keep its own MODE.
CROSSINGS ?= ss_1p08_85_bcs,ff_1p32_m40_wcs,ff_1p08_85_bcs
CROSSING_BENCHES ?= bias_dc ota1_ac ota2_ac int1_loop int2_loop capbank_z dac_skew startup
CROSSINGS_OUT ?= build/crossings
JOBS ?= 2
crossings: deps netlists layout
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) --out $(CROSSINGS_OUT)/blocks
	signoff sim benches/crossings.toml cmp_tran --corner $(CROSSINGS) --at mode=1,0 -j $(JOBS) --out $(CROSSINGS_OUT)/cmp
	python3 scripts/crossings_table.py $(CROSSINGS_OUT)/blocks/spec/values.csv $(CROSSINGS_OUT)/cmp/spec/values.csv \
		> $(CROSSINGS_OUT)/figures.md

# the model at the same crossings, outside CI; figures in runs/crossings.md
MODEL_CROSSINGS_OUT ?= build/model_crossings
model-crossings: deps netlists layout
	signoff sim benches/crossings.toml model --corner $(CROSSINGS) -j $(JOBS) --out $(MODEL_CROSSINGS_OUT)

# the model without noise on each transistor sine run's record, outside CI; figures in runs/sine.md
MODEL_SINE_OUT ?= build/model_sine
model-sine: deps netlists layout
	for run in $(SINE_RUNS); do \
		mode=$${run%%:*}; corner=$${run#*:}; at=$$([ $$mode = fast ] && echo 1 || echo 0); \
		signoff sim benches/sine.toml model_sine --corner $$corner --at mode=$$at --at record=$(SINE_RECORD) \
			--out $(MODEL_SINE_OUT)/$${mode}_$$corner || exit 1; \
	done

# the whole modulator at +0.25 FS over 5 fixed-seed mismatch samples and the DAC step skew over 20, at
# typical, outside CI; figures in runs/mismatch.md and runs/dac_skew.md
mismatch: deps netlists layout
	signoff sim benches/mismatch.toml dc_mismatch dac_skew ota2_offset -j $(JOBS) --out build/mismatch

# slow mode at every locked corner, outside CI; figures in runs/slow_corners.md
slow-corners: deps netlists layout
	signoff sim benches/slow.toml dc_slow_corners -j $(JOBS) --out build/slow

test: test-deps
	python3 -m pytest -q tests

check: test rules signoff

signoff: netlists layout
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1;; esac; done

clean:
	rm -rf build
