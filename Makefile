CONFIG := signoff/abarect.toml
SIM := signoff sim $(CONFIG)
BENCHES := fast slow slow_fast_mode startup_fast startup_slow overdrive clamp_loop clamp_dc comparator pass_stage
CELLS := cells/abarect.spice cells/rect_core.spice cells/clamp.spice

.PHONY: all run test signoff ci junctions layout layout_png $(BENCHES)

all: test

run:
	$(SIM) fast --corner tt --samples 0

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

ci: test signoff

$(BENCHES):
	$(SIM) $@ --corner tt --samples 0

junctions:
	python3 -m measure.junctions $(CELLS) --top abarect --inst xdut --nets rfp rfn vout 0 slow \
		-o benches/junctions.txt --save benches/junction_save.inc > /dev/null

layout:
	mkdir -p build
	rm -f build/rect_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/rect_core.tcl < /dev/null

layout_png: layout
	$(PYTHON_EXE) doc/layout_png.py build/rect_core.gds doc/rect_core_layout.png
