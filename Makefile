SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)
CORNER ?= tt_1p20_27

.PHONY: all deps netlists dc sine test check signoff clean

all: netlists

netlists: $(NETLISTS)

deps:
	python3 -m pip install -q -r requirements.txt

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) scripts/xschem_netlist.py
	python3 scripts/xschem_netlist.py $< build/xschem

# main job: the whole modulator at DC in fast mode
dc: deps netlists
	signoff sim signoff/storvo.toml dc --corner $(CORNER)

# the whole modulator on transistors with a sine, beside the ideal loop; about two hours of five cores
SINE_RECORD ?= 4096
SINE_RUNS ?= fast:tt_1p20_27 fast:ss_1p08_85 fast:ff_1p32_85 slow:tt_1p20_27 slow:ff_1p32_85
SINE_REPORT ?= runs/sine.md
SINE_PLOT ?= doc/sine_spectrum.png
sine: deps netlists
	PYTHONPATH=. python3 scripts/sine_runs.py --record $(SINE_RECORD) --runs $(SINE_RUNS) \
		--report $(SINE_REPORT) --plot $(SINE_PLOT)

test: deps
	python3 -m pytest -q tests

check: test signoff

signoff: netlists
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1;; esac; done

clean:
	rm -rf build
