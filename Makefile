SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)
CORNER ?= tt_1p20_27

.PHONY: all deps netlists dc test check signoff clean

all: netlists

netlists: $(NETLISTS)

deps:
	python3 -m pip install -q -r requirements.txt

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) scripts/xschem_netlist.py
	python3 scripts/xschem_netlist.py $< build/xschem

# main job: the whole modulator at DC in fast mode
dc: deps netlists
	signoff sim signoff/storvo.toml dc --corner $(CORNER)

test: deps
	python3 -m pytest -q tests

check: test signoff

signoff: netlists
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1;; esac; done

clean:
	rm -rf build
