CONFIG := signoff/abarect.toml
SIM := signoff sim $(CONFIG)
BENCHES := fast slow slow_fast_mode slow_change startup_fast startup_slow overdrive clamp_loop clamp_dc \
	comparator comparator_slow pass_stage model
CELLS := cells/abarect.spice cells/rect_core.spice cells/clamp.spice
PIP := python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check
PACKAGES := numpy scipy matplotlib pytest

.PHONY: all deps run test signoff ci junctions layout netlist layout_png datasheet crossings $(BENCHES)

all: test

deps:
	$(PIP) $(PACKAGES)

# The benches simulate the drawn core, so they need its folded netlist
run: deps build/rect_core_folded.spice
	$(SIM) fast --corner tt --samples 0

test: deps
	python3 -m pytest -q tests

signoff: deps
	signoff run $(CONFIG)

ci:
	.ci/run

$(BENCHES): deps build/rect_core_folded.spice
	$(SIM) $@ --corner tt --samples 0

junctions:
	python3 -m measure.junctions $(CELLS) --top abarect --inst xdut --nets rfp rfn vout 0 slow --drawn rect_core \
		-o benches/junctions.txt --save benches/junction_save.inc > /dev/null

layout:
	mkdir -p build
	rm -f build/rect_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/rect_core.tcl < /dev/null

build/rect_core.gds: layout/rect_core.tcl
	$(MAKE) layout

# Extracted core with the fingers of each transistor folded into one instance
netlist: build/rect_core_folded.spice

build/rect_core_folded.spice: build/rect_core.gds $(wildcard cells/*.spice) layout/fold_fingers.py
	signoff extract signoff/rect_core.toml
	python3 layout/fold_fingers.py build/extracted/rect_core.spice $@

layout_png: layout
	$(PYTHON_EXE) doc/layout_png.py build/rect_core.gds doc/rect_core_layout.png

# Plots from the last whole sign-off run of abarect, and the layout picture
datasheet: deps layout_png
	test -f build/signoff/abarect/spec/values.csv || $(MAKE) signoff
	python3 doc/datasheet.py build/signoff/abarect doc

CROSSINGS := ss_cold_low ss_cold_high ff_hot_low ff_hot_high ss_passives_low ff_passives_high
CROSSING_BENCHES := comparator comparator_slow pass_stage clamp_loop fast slow

crossings: deps
	for corner in $(CROSSINGS); do \
		for bench in $(CROSSING_BENCHES); do \
			signoff sim benches/crossings.toml $$bench --corner $$corner || exit 1; \
		done; \
	done
