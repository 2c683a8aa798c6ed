SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)
CORNER ?= tt_1p20_27

.PHONY: all deps netlists dc crossings test check signoff clean

all: netlists

netlists: $(NETLISTS)

deps:
	python3 -m pip install -q -r requirements.txt

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) scripts/xschem_netlist.py
	python3 scripts/xschem_netlist.py $< build/xschem

# main job: the whole modulator at DC in fast mode
dc: deps netlists
	signoff sim signoff/storvo.toml dc --corner $(CORNER)

# each block's shortest bench in both modes at the crossings, outside CI; figures in runs/crossings.md
# The comparator's rows sweep VCM alone, so it gets both clocks from --at. capbank_z compares the
# two modes within one run and must keep its own MODE.
CROSSINGS ?= ss_1p08_85_bcs,ff_1p32_m40_wcs,ff_1p08_85_bcs
CROSSING_BENCHES ?= bias_dc ota1_ac ota2_ac int1_loop int2_loop capbank_z startup
CROSSINGS_OUT ?= build/crossings
JOBS ?= 2
crossings: deps netlists
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) --out $(CROSSINGS_OUT)/blocks
	signoff sim benches/crossings.toml cmp_tran --corner $(CROSSINGS) --at mode=1,0 -j $(JOBS) --out $(CROSSINGS_OUT)/cmp
	python3 scripts/crossings_table.py $(CROSSINGS_OUT)/blocks/spec/values.csv $(CROSSINGS_OUT)/cmp/spec/values.csv \
		> $(CROSSINGS_OUT)/figures.md

test: deps
	python3 -m pytest -q tests

check: test signoff

signoff: netlists
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1;; esac; done

clean:
	rm -rf build
